* RTWO segment cell: amplifier, bank, two buffers and local decap

.subckt rtwo_seg ap an kp kn bp bn sp sn tp tn b0 b1 b2 b3 vddr vbuf vbn vplate vss
xamp ap an sp sn vddr vss vbn rtwo_amp
xbank kp kn b0 b1 b2 b3 vddr vplate vss rtwo_bank
xbufp bp tp vbuf vss vbn rtwo_buf
xbufn bn tn vbuf vss vbn rtwo_buf

* local decap, 1.2 pF
xdec1 vddr vss cap_cmim w=20u l=20u
xdec2 vddr vss cap_cmim w=20u l=20u

.ends rtwo_seg
