* ---------------------------------------------------------------------------
* trim_bank.spice    Five-bit binary cap_cmim bank to ground
* ---------------------------------------------------------------------------
* Units are 3 x 3 um (14 fF). The drawn bank carries about 2 to 15 fF of
* wiring on each bit node and 15 fF on each I node, which the schematic does
* not, and the larger unit restores the span on the extracted core. Bit n
* switches 2^n units through 2^(n+1) fingers of 1.5 um, always an even count
* with the drain on the capacitor side, so the off capacitance scales with
* the bit and the steps stay binary. Narrower switches add series loss that
* grows with the code and bends the phase curve.

.subckt trim_bank X GND B4 B3 B2 B1 B0

* bit 0
XC0A  X N0 cap_cmim w=3u l=3u
XS0   N0 B0 GND GND sg13_lv_nmos w=3u l=0.13u ng=2

* bit 1
XC1A  X N1 cap_cmim w=3u l=3u
XC1B  X N1 cap_cmim w=3u l=3u
XS1   N1 B1 GND GND sg13_lv_nmos w=6u l=0.13u ng=4

* bit 2
XC2A  X N2 cap_cmim w=3u l=3u
XC2B  X N2 cap_cmim w=3u l=3u
XC2C  X N2 cap_cmim w=3u l=3u
XC2D  X N2 cap_cmim w=3u l=3u
XS2   N2 B2 GND GND sg13_lv_nmos w=12u l=0.13u ng=8

* bit 3
XC3A  X N3 cap_cmim w=3u l=3u
XC3B  X N3 cap_cmim w=3u l=3u
XC3C  X N3 cap_cmim w=3u l=3u
XC3D  X N3 cap_cmim w=3u l=3u
XC3E  X N3 cap_cmim w=3u l=3u
XC3F  X N3 cap_cmim w=3u l=3u
XC3G  X N3 cap_cmim w=3u l=3u
XC3H  X N3 cap_cmim w=3u l=3u
XS3   N3 B3 GND GND sg13_lv_nmos w=24u l=0.13u ng=16

* bit 4
XC4A  X N4 cap_cmim w=3u l=3u
XC4B  X N4 cap_cmim w=3u l=3u
XC4C  X N4 cap_cmim w=3u l=3u
XC4D  X N4 cap_cmim w=3u l=3u
XC4E  X N4 cap_cmim w=3u l=3u
XC4F  X N4 cap_cmim w=3u l=3u
XC4G  X N4 cap_cmim w=3u l=3u
XC4H  X N4 cap_cmim w=3u l=3u
XC4I  X N4 cap_cmim w=3u l=3u
XC4J  X N4 cap_cmim w=3u l=3u
XC4K  X N4 cap_cmim w=3u l=3u
XC4L  X N4 cap_cmim w=3u l=3u
XC4M  X N4 cap_cmim w=3u l=3u
XC4N  X N4 cap_cmim w=3u l=3u
XC4O  X N4 cap_cmim w=3u l=3u
XC4P  X N4 cap_cmim w=3u l=3u
XS4   N4 B4 GND GND sg13_lv_nmos w=48u l=0.13u ng=32
.ends trim_bank
