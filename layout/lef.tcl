# LEF abstract of the edit cell

# Mark the supplies
# A router takes a pin as a signal unless its use says otherwise. The port command needs a box.
select top cell
foreach {net use} {vdd power vddr power vss ground} {
    if {[port $net index] ne ""} {
        port $net use $use
        port $net class inout
    }
}

# Write the cell's own name.lef
lef write
