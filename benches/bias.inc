* ---------------------------------------------------------------------------
* bias.inc    Bench bias currents and tuning voltage
* ---------------------------------------------------------------------------

.param ib_vco    = 250u
.param ib_spl    = 150u
.param ib_buf    = 160u
.param ib_pre    = 40u
.param vtune     = 0.5
