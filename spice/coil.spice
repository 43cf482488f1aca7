* ---------------------------------------------------------------------------
* coil.spice    Lumped centre-tapped tank coil
* ---------------------------------------------------------------------------
* The coil sits outside the core and is defined as a lumped model, so it is
* the one block built from ideal L and R. Each half carries half the series
* loss, which sets Q = 10 at 10 GHz (3.77 ohm for 0.6 nH differential).

.subckt coil TP TN CT

* positive half
LP      TP   midp   0.3n
RP      midp CT     1.885

* negative half
LN      TN   midn   0.3n
RN      midn CT     1.885

.ends coil
