.subckt sar_preamp inp inn outp outn vbias track vdd vss
XMT1 tail vbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ; tail, eight bias units give 2 uA at tt
XMT2 tail vbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ; tail mirror unit
XMT3 tail vbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ; tail mirror unit
XMT4 tail vbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ; tail mirror unit
XMT5 tail vbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ; tail mirror unit
XMT6 tail vbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ; tail mirror unit
XMT7 tail vbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ; tail mirror unit
XMT8 tail vbias vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ; tail mirror unit

XM1A outn inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=1 ; two 16 um devices a side, since one wider device needs a higher vsg in this model
XM1B outn inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=1 ; well at vdd raises vsg for drain headroom at 0 V input
XM2A outp inn tail vdd sg13_lv_pmos w=16u l=0.5u ng=1 ; matches XM1A
XM2B outp inn tail vdd sg13_lv_pmos w=16u l=0.5u ng=1 ; matches XM1B

XRL1 outn l1 vss rppd w=0.5u l=83u b=0 ; four segments of 43 kOhm, 0.17 V output common mode at tt
XRL2 l1 l2 vss rppd w=0.5u l=83u b=0 ; load segment
XRL3 l2 l3 vss rppd w=0.5u l=83u b=0 ; load segment
XRL4 l3 vss vss rppd w=0.5u l=83u b=0 ; load segment
XRL5 outp l5 vss rppd w=0.5u l=83u b=0 ; matches XRL1
XRL6 l5 l6 vss rppd w=0.5u l=83u b=0 ; load segment
XRL7 l6 l7 vss rppd w=0.5u l=83u b=0 ; load segment
XRL8 l7 vss vss rppd w=0.5u l=83u b=0 ; load segment

XC1 outn vss cap_cmim w=6u l=6u ; about 55 fF, output pole near 10 MHz with the latch load
XC2 outp vss cap_cmim w=6u l=6u ; matches XC1

XMS outp track outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output short while tracking, minimum size for little injection
.ends sar_preamp
