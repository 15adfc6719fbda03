.subckt sar_latch inp inn clk outp outn vdd vss
XMT tail clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; fires on clk low, sized for a 1 ns decision at ss_cold
XM1 dn inp tail vdd sg13_lv_pmos w=2u l=0.26u ng=1 ; input pair, longer than minimum for offset
XM2 dp inn tail vdd sg13_lv_pmos w=2u l=0.26u ng=1 ; matches XM1
XM3 on op dn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; cross-coupled pmos
XM4 op on dp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches XM3
XM5 on op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; cross-coupled nmos
XM6 op on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches XM5

XMR1 dn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset switches, minimum width
XMR2 dp clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset switch
XMR3 on clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset switch
XMR4 op clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset switch

* The regeneration nodes see only these inverters, which every reset returns to the same
* state, so the held decision cannot load op and on unequally and shift the next threshold.
XMI1 opb op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; buffer of op, minimum size
XMI2 opb op vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; buffer pmos
XMI3 onb on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; buffer of on, matches XMI1
XMI4 onb on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; buffer pmos

XMA1 q1 onb a1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; nand sr latch, series nmos twice the minimum
XMA2 a1 qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; nand series nmos
XMA3 q1 onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand pull-up
XMA4 q1 qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand pull-up
XMB1 qb opb b1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; nand series nmos, matches the other half
XMB2 b1 q1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; nand series nmos
XMB3 qb opb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand pull-up
XMB4 qb q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand pull-up

XMC1 outp q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output inverter, drives a logic input and wire
XMC2 outp q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output inverter pmos
XMD1 outn qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output inverter, loads qb like q1
XMD2 outn qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output inverter pmos
.ends sar_latch
