.subckt sar_bias vbias vdd vss
* loop
XMP1 vbias vbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ; diode, the preamplifier tail mirrors eight of these
XMP2 vbn vbias src vdd sg13_lv_pmos w=16u l=2u ng=1 ; eight units in weak inversion put VT ln(8) across the resistor
XMP3 vbn vbias src vdd sg13_lv_pmos w=16u l=2u ng=1 ; matches XMP2
XMP4 vbn vbias src vdd sg13_lv_pmos w=16u l=2u ng=1 ; matches XMP2
XMP5 vbn vbias src vdd sg13_lv_pmos w=16u l=2u ng=1 ; matches XMP2
XMP6 vbn vbias src vdd sg13_lv_pmos w=16u l=2u ng=1 ; matches XMP2
XMP7 vbn vbias src vdd sg13_lv_pmos w=16u l=2u ng=1 ; matches XMP2
XMP8 vbn vbias src vdd sg13_lv_pmos w=16u l=2u ng=1 ; matches XMP2
XMP9 vbn vbias src vdd sg13_lv_pmos w=16u l=2u ng=1 ; matches XMP2
XR1 vdd r1 vss rppd w=0.5u l=141u b=0 ; four segments of 72 kOhm set 0.22 uA at tt, rppd like the preamplifier loads
XR2 r1 r2 vss rppd w=0.5u l=141u b=0 ; bias resistor segment
XR3 r2 r3 vss rppd w=0.5u l=141u b=0 ; bias resistor segment
XR4 r3 src vss rppd w=0.5u l=141u b=0 ; bias resistor segment
XMN1 vbias vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 ; mirror, long against its drain voltage
XMN2 vbn vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 ; matches XMN1

* start-up
XMS1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=200u ng=1 ; weak pull-up, 20 to 45 nA, all that start-up draws once the loop runs
XMS2 kick vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 ; sinks a copy of the loop current, so kick sits near vss once started
XMS3 vbias kick vbn vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; while kick is high, pulls vbias down and vbn up
.ends sar_bias
