Clock groups hide the Gray count crossing
=========================================

The first constraints declared ref and fb asynchronous with set_clock_groups and bounded the Gray
bus into the first synchroniser flops with set_max_delay. OpenSTA (in OpenROAD 26Q2) lets the clock
groups win over the max delay, so report_checks from fb to ref found no path at all and the bound
was never timed. This was seen on the synthesised netlist at the slow corner, where the eight
paths into count_sync.meta were reported with the max delay alone and vanished once the groups were
added. The clocks are therefore left ungrouped. The crossing keeps its bound of one fb period with
set_max_delay -ignore_clock_latency, and set_false_path -hold removes only its hold check. Any other
path between the two clocks that a later change adds is then timed as if synchronous and shows as a
failing path, instead of being hidden.
