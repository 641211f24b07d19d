Pump mismatch at the ends of the control window
===============================================

The first pump used plain mirrors. At vctrl = 0.3 V the sink left saturation, and the mirror drains sat
at different voltages, so up and down currents differed by 10 to 15%. A replica leg held at vctrl and a
small error amplifier that trims the up bias now match them within 1.7% at the typical and slow
corners and 4.2% at the fast corner. The amplifier's loads went to l = 2 um and the replica compares
against vctrl itself, after a 30 to 40 mV replica offset had set the remaining mismatch.
