# Build the ring core alone
drc off
snap internal
set folder [file normalize [file dirname [info script]]/../build/core]
file mkdir $folder
cd $folder
source ../../layout/procs.tcl
source ../../layout/core.tcl
cellname rename (UNNAMED) ring_core
set pins [draw_core]
puts "PINS $pins"
select top cell
puts "BBOX [box values]"
writeall force
gds write ring_core.gds
quit -noprompt
