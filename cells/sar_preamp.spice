.subckt sar_preamp inp inn outp outn vbias track vdd vss
XMT1 tail vbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ; tail, four mirror units give 2 uA
XMT2 tail vbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ; tail mirror unit
XMT3 tail vbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ; tail mirror unit
XMT4 tail vbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ; tail mirror unit

XM1 outn inp tail vdd sg13_lv_pmos w=8u l=1u ng=1 ; weak inversion pair, well at vdd raises vsg for drain headroom at 0 V input
XM2 outp inn tail vdd sg13_lv_pmos w=8u l=1u ng=1 ; matches XM1

XRL1 outn vss vss rhigh w=0.5u l=62u b=0 ; 200 kOhm load, 0.2 V output common mode at tt
XRL2 outp vss vss rhigh w=0.5u l=62u b=0 ; matches XRL1

XC1 outn vss cap_cmim w=6u l=6u ; about 55 fF, output pole near 10 MHz with the latch load
XC2 outp vss cap_cmim w=6u l=6u ; matches XC1

XMS outp track outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output short while tracking, minimum size for little injection
.ends sar_preamp
