* RTWO ring: eight segments on a Moebius line

* ONE SEGMENT OF LINE
* Four sections, an amplifier stub and a buffer stub at the segment's start, and a bank stub at
* its middle. bank_at_amp=1 connects the bank at the amplifier node itself, with no stub between
* them. cross=1 swaps the conductors after the bank node, which closes the ring as a Moebius loop.
.subckt rtwo_span ip in op on sp sn ap an kp kn tp tn b0 b1 b2 b3 vddr vbuf vbn vplate vss bank_at_amp=0 cross=0 lseg=195
xl1 ip in m1p m1n vss rtwo_tl len={lseg/4}
xl2 m1p m1n m2p m2n vss rtwo_tl len={lseg/4}
.if (cross == 1)
xl3 m2p m2n m3n m3p vss rtwo_tl len={lseg/4}
.else
xl3 m2p m2n m3p m3n vss rtwo_tl len={lseg/4}
.endif
xl4 m3p m3n op on vss rtwo_tl len={lseg/4}

* stubs
xsa ip in ap an vss rtwo_tl len=40
xsb ip in bp bn vss rtwo_tl len=40
.if (bank_at_amp == 1)
xseg ap an ap an bp bn sp sn tp tn b0 b1 b2 b3 vddr vbuf vbn vplate vss rtwo_seg
.else
xsk m2p m2n kp kn vss rtwo_tl len=40
xseg ap an kp kn bp bn sp sn tp tn b0 b1 b2 b3 vddr vbuf vbn vplate vss rtwo_seg
.endif
.ends rtwo_span


* RING
.subckt rtwo_ring vddr vbn vplate vss b0 b1 b2 b3 a0p a0n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 bank_at_amp=0 lseg=195
x0 l0p l0n l1p l1n s0p s0n a0p a0n k0p k0n tap0 tap4 b0 b1 b2 b3 v0 v0 vbn vplate vss rtwo_span bank_at_amp={bank_at_amp} lseg={lseg}
x1 l1p l1n l2p l2n s1p s1n a1p a1n k1p k1n vss vss b0 b1 b2 b3 v1 vss vbn vplate vss rtwo_span bank_at_amp={bank_at_amp} lseg={lseg}
x2 l2p l2n l3p l3n s2p s2n a2p a2n k2p k2n tap1 tap5 b0 b1 b2 b3 v2 v2 vbn vplate vss rtwo_span bank_at_amp={bank_at_amp} lseg={lseg}
x3 l3p l3n l4p l4n s3p s3n a3p a3n k3p k3n vss vss b0 b1 b2 b3 v3 vss vbn vplate vss rtwo_span bank_at_amp={bank_at_amp} lseg={lseg}
x4 l4p l4n l5p l5n s4p s4n a4p a4n k4p k4n tap2 tap6 b0 b1 b2 b3 v4 v4 vbn vplate vss rtwo_span bank_at_amp={bank_at_amp} lseg={lseg}
x5 l5p l5n l6p l6n s5p s5n a5p a5n k5p k5n vss vss b0 b1 b2 b3 v5 vss vbn vplate vss rtwo_span bank_at_amp={bank_at_amp} lseg={lseg}
x6 l6p l6n l7p l7n s6p s6n a6p a6n k6p k6n tap3 tap7 b0 b1 b2 b3 v6 v6 vbn vplate vss rtwo_span bank_at_amp={bank_at_amp} lseg={lseg}
x7 l7p l7n l0p l0n s7p s7n a7p a7n k7p k7n vss vss b0 b1 b2 b3 v7 vss vbn vplate vss rtwo_span bank_at_amp={bank_at_amp} lseg={lseg} cross=1

* The odd segments are the same cell with its buffers unpowered, vbuf and both outputs on vss, so
* only the buffers' input networks load the line there. An open output drifted on its junctions
* and moved the frequency for several ns. Every tap spacing spans one tap and one dummy segment,
* so the spacings stay equal.

* directional routes
* Segment k takes its directional input from segment k-2's amplifier node, 45 degrees upstream.
* The routes into segments 0 and 1 pass segment 7's Moebius crossing, so they swap conductors.
xr0p a6n s0p vss rtwo_route len={2*lseg}
xr0n a6p s0n vss rtwo_route len={2*lseg}
xr1p a7n s1p vss rtwo_route len={2*lseg}
xr1n a7p s1n vss rtwo_route len={2*lseg}
xr2p a0p s2p vss rtwo_route len={2*lseg}
xr2n a0n s2n vss rtwo_route len={2*lseg}
xr3p a1p s3p vss rtwo_route len={2*lseg}
xr3n a1n s3n vss rtwo_route len={2*lseg}
xr4p a2p s4p vss rtwo_route len={2*lseg}
xr4n a2n s4n vss rtwo_route len={2*lseg}
xr5p a3p s5p vss rtwo_route len={2*lseg}
xr5n a3n s5n vss rtwo_route len={2*lseg}
xr6p a4p s6p vss rtwo_route len={2*lseg}
xr6n a4n s6n vss rtwo_route len={2*lseg}
xr7p a5p s7p vss rtwo_route len={2*lseg}
xr7n a5n s7n vss rtwo_route len={2*lseg}

* supply grid estimate
* Metal5 and TopMetal1 straps from the header to each segment, about 0.3 ohm and 0.4 pF each.
xg0 vddr v0 Rparasitic r=0.3
xg1 vddr v1 Rparasitic r=0.3
xg2 vddr v2 Rparasitic r=0.3
xg3 vddr v3 Rparasitic r=0.3
xg4 vddr v4 Rparasitic r=0.3
xg5 vddr v5 Rparasitic r=0.3
xg6 vddr v6 Rparasitic r=0.3
xg7 vddr v7 Rparasitic r=0.3
xgc0 v0 vss cparasitic c=0.4p
xgc1 v1 vss cparasitic c=0.4p
xgc2 v2 vss cparasitic c=0.4p
xgc3 v3 vss cparasitic c=0.4p
xgc4 v4 vss cparasitic c=0.4p
xgc5 v5 vss cparasitic c=0.4p
xgc6 v6 vss cparasitic c=0.4p
xgc7 v7 vss cparasitic c=0.4p
.ends rtwo_ring
