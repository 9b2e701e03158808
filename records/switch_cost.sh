#!/usr/bin/env bash
# High-gain S21 and noise figure at one corner on the schematic core, with
# the power-down devices and without them, each in its own copy of the tree.
set -euo pipefail
corner=${1:-tt}
out=$PWD/build/switch-cost
rm -rf "$out"

copy_tree() {
    mkdir -p "$1"
    tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C "$1"
}

# drops each named instance with its continuation lines
drop_instances() {
    local file=$1
    shift
    awk -v names="$*" '
        BEGIN { split(names, list, " "); for (k in list) drop[list[k]] = 1 }
        /^\+/ { if (!skipping) print; next }
        { skipping = ($1 in drop); if (!skipping) print }
    ' "$file" > "$file.new"
    mv "$file.new" "$file"
}

# WITH THE POWER-DOWN DEVICES
copy_tree "$out/with"

# WITHOUT THEM
# The divider's top string goes back to vdd at l = 4.0, and en and enb drive nothing.
copy_tree "$out/without"
(
    cd "$out/without"
    drop_instances spice/bairo_vcas.spice xsw
    sed -i -e 's/^xrt1 nsw /xrt1 vdd /' -e '/^xrt[12] /s/l=3\.81/l=4.0/' spice/bairo_vcas.spice
    drop_instances spice/bairo_bias.spice xnpd
    drop_instances spice/bairo_mode.spice xn4 xp4 xn5
    if grep -Eq '^(xsw|xnpd|xn4|xp4|xn5) |^x.* nsw( |$)|l=3\.81' spice/bairo_vcas.spice spice/bairo_bias.spice \
        spice/bairo_mode.spice; then
        echo "switch_cost: a power-down device is still in the copy without them" >&2
        exit 1
    fi
    [ "$(grep -c '^xrt[12] .* l=4.0$' spice/bairo_vcas.spice)" = 2 ] || {
        echo "switch_cost: the top divider units were not set back to l = 4.0" >&2
        exit 1
    }
)

for variant in with without; do
    (cd "$out/$variant" && signoff sim signoff/bairo.toml sparam noise --schematic --corner "$corner" \
        --samples 0 -j 2 --out build/run > "$out/$variant.log" 2>&1) || {
        echo "switch_cost: the run $variant failed, see $out/$variant.log" >&2
        exit 1
    }
done

figure() {
    local value
    value=$(awk -v name="$3" '$1 == name && $2 == "=" { print $3; exit }' \
        "$out/$1/build/run/spec/$2/$corner/post.log")
    [ -n "$value" ] || { echo "switch_cost: no $3 in the $1 run" >&2; exit 1; }
    echo "$value"
}

printf '| figure at %s, schematic core | with | without | cost |\n|---|---|---|---|\n' "$corner"
for pair in sparam:hg_s21_db noise:hg_nf_db; do
    bench=${pair%%:*}
    name=${pair#*:}
    with=$(figure with "$bench" "$name")
    without=$(figure without "$bench" "$name")
    # S21 costs what it loses, the noise figure what it gains
    if [ "$bench" = sparam ]; then
        cost=$(awk -v a="$without" -v b="$with" 'BEGIN { printf "%.4f", a - b }')
    else
        cost=$(awk -v a="$with" -v b="$without" 'BEGIN { printf "%.4f", a - b }')
    fi
    printf '| %s | %s | %s | %s |\n' "$name" "$with" "$without" "$cost"
done
