Ring range follows the bias current
===================================

At the slow corner and -40 C the fastest band of the first cut reached only 545 MHz at vctrl = 0.8 V
in the tuning testbench, and at the fast corner and 125 C the slowest band came down only to 391 MHz
(first-cut ring of commit 6c5c332).
A fixed part of the tail was mirrored from the beta multiplier, whose current falls to 6.4 uA at the
slow corner and -40 C and rises to 14.7 uA at the fast corner and 125 C, and the converter lost its
current to a high threshold at the slow corner and when cold. Both put the slow and cold corner low
and the fast and hot corner high, so the ranges of the corners lay 1.9 times apart.

The fixed part is now a threshold over a resistor, which is larger at the slow process and when cold
(350 to 364 uA over the control window at the slow corner and -40 C, against 163 to 200 uA at the
fast corner and 125 C, DC sweep of the tail alone, schematic of commit e05270f), with two times the
bias current added to hold the top of the range at the slow corner and 125 C. In the CI run of commit
5d0a94b, with the fast corner's two runs made again on commit 4d56db2, the schematic reaches 694.1 MHz
at the slow corner and comes down to 361.6 MHz at the fast corner at code 0, the worst of both
temperature ends. The figures of every corner are in the ring's design notes.
