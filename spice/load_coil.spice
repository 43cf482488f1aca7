* ---------------------------------------------------------------------------
* load_coil.spice    Lumped buffer load coil and 10 GHz trap winding
* ---------------------------------------------------------------------------
* The kit has no inductor model, so both windings sit outside the core as
* lumped models, the one kind of block built from ideal L, R and C. The load
* coil carries series loss for Q = 10 at 20 GHz, and the trap winding for
* Q = 10 at its own 10 GHz. Each half has its winding capacitance across it.
* The load coil is one centre-tapped winding whose halves couple with
* k = 0.5, so a differential current sees 1.58 nH a side and the common mode
* 0.53 nH. Its common-mode resonance then moves up by about the square root
* of three, to near 33 GHz and clear of the carrier. The trap's halves are
* left uncoupled.

.subckt load_coil TP TN CT SP SN

* load coil, 1.58 nH a side in differential mode
LP      TP   midp   1.053n
RP      midp CT     19.9                          $ Q = 10 at 20 GHz
CWP     TP   CT     7f                            $ winding, self-resonance near 50 GHz
LN      midn TN     1.053n                        $ wound so that the differential current adds
RN      midn CT     19.9
CWN     TN   CT     7f
KPN     LP   LN     0.5

* trap winding, 5 nH a side, its centre on the load coil's tap
LSP     SP   midsp  5n
RSP     midsp CT    31.4                          $ Q = 10 at 10 GHz
CWSP    SP   CT     5f                            $ winding, self-resonance near 32 GHz
LSN     SN   midsn  5n
RSN     midsn CT    31.4
CWSN    SN   CT     5f

.ends load_coil
