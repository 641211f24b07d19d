# Build the legs region alone
drc off
snap internal
cd [file dirname [info script]]/../build/legs
source ../../layout/procs.tcl
source ../../layout/legs.tcl
cellname rename (UNNAMED) ring_legs
set pins [draw_legs]
set out [open pins.txt w]
foreach p $pins {puts $out $p}
close $out
select top cell
puts "BBOX [box values]"
writeall force
gds write ring_legs.gds

# Add EXTBlock over each rppd
# Magic writes the resistors without EXTBlock (111/0), which the extraction needs to see them.
set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(layout.layer(128, 0)))).merged().sized(180)
        cell.shapes(block).insert(region)
        print("EXTBlock over", cell.name)
layout.write(sys.argv[1])
}
puts [exec $::env(PYTHON_EXE) -c $script ring_legs.gds]
quit -noprompt
