* bottom-plate driver, an inverter supplied from the reference
.subckt sar_driver in out vref vdd vss wn=0.15u wp=0.15u
XMP out in vref vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ scaled with the weight, nwell at vdd keeps it off with its gate at vdd
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ scaled with the weight
.ends sar_driver
