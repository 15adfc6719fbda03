.subckt sar_bias vbias vdd vss
XM1 vbias vbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ; mirror unit, weak inversion so the tail saturates at 0.1 V
XR1 vbias r1 vss rhigh w=0.5u l=105u b=0 ; five segments set 0.5 uA at tt from vdd less one vsg
XR2 r1 r2 vss rhigh w=0.5u l=105u b=0 ; bias resistor segment
XR3 r2 r3 vss rhigh w=0.5u l=105u b=0 ; bias resistor segment
XR4 r3 r4 vss rhigh w=0.5u l=105u b=0 ; bias resistor segment
XR5 r4 vss vss rhigh w=0.5u l=105u b=0 ; bias resistor segment
.ends sar_bias
