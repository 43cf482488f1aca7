* ---------------------------------------------------------------------------
* quad.spice    Differential-switch NMOS quad in triode
* ---------------------------------------------------------------------------

.subckt quad VI VIB VC VCB VO VOB GND w=10u l=0.13u ng=4
XM1 VO  VC  VI  GND sg13_lv_nmos w={w} l={l} ng={ng}
XM2 VO  VCB VIB GND sg13_lv_nmos w={w} l={l} ng={ng}
XM3 VOB VCB VI  GND sg13_lv_nmos w={w} l={l} ng={ng}
XM4 VOB VC  VIB GND sg13_lv_nmos w={w} l={l} ng={ng}
.ends quad
