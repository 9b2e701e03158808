#!/usr/bin/env bash
# Where the noise minimum lies, and what moving it costs: sparam and noise
# on the extracted core and match at tt and slow_hot, as drawn and with the
# gate coil or Cex changed, each variant in its own copy of the tree. A Cex
# variant edits the schematic and the layout script alike.
set -euo pipefail
out=build/noise-minimum
rm -rf "$out"
mkdir -p "$out"

cex="s/^xcex src gate \(.*\) w=5.5 l=5.5/xcex src gate \1 w=SIDE l=SIDE/"
variants=(
    "as_drawn"
    "lg_6n2|benches/fixture.spice|s/ lg=6.8n / lg=6.2n /"
    "lg_7n5|benches/fixture.spice|s/ lg=6.8n / lg=7.5n /"
    "cex_0p16|spice/bairo_input.spice|${cex//SIDE/8.94}|layout/bairo_core.py|s/^CEX_SIDE = 5.5$/CEX_SIDE = 8.94/"
    "cex_0p04|spice/bairo_input.spice|${cex//SIDE/4.47}|layout/bairo_core.py|s/^CEX_SIDE = 5.5$/CEX_SIDE = 4.47/"
)

for variant in "${variants[@]}"; do
    IFS='|' read -r name rest <<< "$variant"
    copy="$out/$name/tree"
    mkdir -p "$copy"
    git ls-files -z | xargs -0 cp --parents -t "$copy"
    IFS='|' read -r -a edits <<< "$rest"
    for ((i = 0; i + 1 < ${#edits[@]}; i += 2)); do
        file=${edits[i]}
        sed -i "${edits[i + 1]}" "$copy/$file"
        if cmp -s "$file" "$copy/$file"; then
            echo "noise_minimum: the edit of $name changed nothing in $file" >&2
            exit 1
        fi
    done

    # A variant may miss a row, which exits 1; a figure it failed to print
    # stops the table below.
    (cd "$copy" && mkdir -p build && touch build/.setup && make layout > ../layout.log 2>&1) \
        || { echo "noise_minimum: the layout of $name failed, see $out/$name/layout.log" >&2; exit 1; }
    (cd "$copy" && signoff sim signoff/bairo.toml sparam noise --samples 0 -j 2 \
        --corner tt,slow_hot --out ../run > ../sim.log 2>&1) || true
done

env PYTHONPATH=python python3 -m bairo.variants "$out" tt,slow_hot \
    hg_nf_db,band_hg_nf_db,hg_nf_min_db,hg_nf_min_mhz,hg_s11_db,band_hg_s11_db,band_lg_s11_db,hg_s21_db \
    "${variants[@]%%|*}" | tee "$out/table.rst"
