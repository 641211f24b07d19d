Ring range follows the bias current
===================================

At the slow corner and -40 C the fastest band reaches only 545 MHz at vctrl = 0.8 V in the tuning
bench, where the ring alone, fed from an ideal 10 uA bias, had reached 629 MHz. The beta multiplier gives
6.4 uA there, and part of the ring's tail current is mirrored from it, so the whole bank moves down with
it. The range_high row is unmet at that corner and stands on the pending list. The fix is to make the
tail independent of the bias current's temperature coefficient, or to add a faster band, and is not
done yet.
