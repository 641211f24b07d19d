Comparator's first decision is wrong
====================================

With 0.3 um sampling switches on 1 pF, the auto-zero phase had not settled within one 40 ns
reference cycle, so the first decision after it read the settling tail (comparator testbench, on a
version before the first cut of commit 6629563). A 1 um first switch, a 0.6 pF sampling capacitor
and a 20 uA first stage settle it inside the cycle.
