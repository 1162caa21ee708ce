* RTWO top level: ring, header, bias and detector

.subckt rtwo_top vdd vss en b0 b1 b2 b3 vref ready tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 bank_at_amp=0
xhead vdd en vddr vss rtwo_header
xbias vddr vbn vplate vss rtwo_bias
xring vddr vbn vplate vss b0 b1 b2 b3 a0p a0n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 rtwo_ring bank_at_amp={bank_at_amp}
xdet a0p a0n vref en ready vdd vss rtwo_detect
.ends rtwo_top
