# Build the supply column alone
drc off
snap internal
file mkdir build/supply
cd build/supply
source ../../layout/procs.tcl
source ../../layout/supply.tcl
cellname rename (UNNAMED) ring_supply
set pins [draw_supply]
puts "PINS $pins"
select top cell
puts "BBOX [box values]"
writeall force
gds write ring_supply.gds
quit -noprompt
