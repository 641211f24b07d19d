# Build the bias region alone
drc off
snap internal
file mkdir build/bias
cd build/bias
source ../../layout/procs.tcl
source ../../layout/bias.tcl
cellname rename (UNNAMED) ring_bias
set pins [draw_bias]
foreach pin $pins {
    puts "edge pin: $pin"
}
select top cell
puts "bbox: [box values]"
writeall force
gds write ring_bias.gds

# Add the resistors' EXTBlock (111/0), which Magic leaves out
set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read("ring_bias.gds")
top = layout.cell("ring_bias")
block = layout.layer(111, 0)
for line in sys.argv[1:]:
    x1, y1, x2, y2 = (float(value) for value in line.split())
    top.shapes(block).insert(db.DBox(x1, y1, x2, y2))
    print(f"EXTBlock {x1} {y1} {x2} {y2}")
layout.write("ring_bias.gds")
}
puts [exec $::env(PYTHON_EXE) -c $script {*}$bias_extblock]
quit -noprompt
