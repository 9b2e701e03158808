# Magic's antenna check of one GDS file: ANTENNA_GDS, top cell ANTENNA_TOP.
drc off
gds read $env(ANTENNA_GDS)
load $env(ANTENNA_TOP)
select top cell
flatten antenna_flat
load antenna_flat
extract do local
extract no all
extract all
# extraction leaves its warnings as feedback entries
feedback clear
antennacheck debug
antennacheck
puts "antenna feedback entries: [feedback count]"
quit -noprompt
