# Drain-source coupling of the met1 stripes in csa_tia

## Case

The first drawing that passed LVS kept met1 along every source and drain stripe, as the kit's generator draws it. Its extraction gave 41.8 fF on tp (13.0 fF of it to cp), 51.2 fF on cp and 77.8 fF on xp (13.4 fF of it to nb), and the tia_cell row's lowest natural frequency was 105.4 MHz at ss_hot, against its limit of 100 MHz.

## Cause

The stripes of the 0.15 um cascodes and of M_A are 0.48 um apart and 10 um long, so met1 and li of neighbouring drain and source stripes couple along their sides. On the sinks, met1 beside the 2 um gates coupled nb into xp and xn.

## Fix

M_A, the cascodes, the PMOS loads and the active sink groups keep their stripes on li, and each via1 landing on a stripe gets an mcon. The gate bars of M_A went from 0.6 um to 0.9 um apart. The extraction then gave 26.7 fF on tp, 24.4 fF on cp and 65.1 fF on xp, and the lowest natural frequency rose to 109.4 MHz. MQ keeps met1 on its stripes, because its sources are reached at one end only and li along 14 um fingers would add about 85 Ohm to RQ.
