* RTWO segment cell: amplifier, bank, two buffers and local decap

.subckt rtwo_seg ap an kp kn bp bn sp sn tp tn b0 b1 b2 b3 vddr vbn vss
xamp ap an sp sn vddr vss vbn rtwo_amp
xbank kp kn b0 b1 b2 b3 vddr vss rtwo_bank
xbufp bp tp vddr vss rtwo_buf
xbufn bn tn vddr vss rtwo_buf

* local decap, 1.2 pF
xdec1 vddr vss cap_cmim w=20u l=20u
xdec2 vddr vss cap_cmim w=20u l=20u

* estimated wiring
* The stub ends meet their devices over about 20 um of Metal5 each. These go once the cell is drawn.
xwap ap vss cparasitic c=1.5f
xwan an vss cparasitic c=1.5f
xwkp kp vss cparasitic c=1.5f
xwkn kn vss cparasitic c=1.5f
xwbp bp vss cparasitic c=1.0f
xwbn bn vss cparasitic c=1.0f
xwsp sp vss cparasitic c=0.5f
xwsn sn vss cparasitic c=0.5f
.ends rtwo_seg
