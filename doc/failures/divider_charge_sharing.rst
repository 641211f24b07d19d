Divider miscounts at fast and hot
=================================

At the fast process, 125 C and 1.14 V with a 250 MHz input, the divider gave 14 and 22 in place of
16 and 24 (divider testbench, on a version before the first cut of commit 6629563). In the first
stage of each TSPC flop the data PMOS sat next to the floating node. An input that switched just
after the clock edge shared the precharged node onto it, raising it by 0.25 to 0.3 V, and at that
corner's low thresholds the second stage slowly discharged. The clocked PMOS now sits next to that
node, with the static program NMOS beside it in the pull-down.
