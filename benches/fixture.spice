* RTWO testbench fixture: pins through real source impedances, mixer loads on the taps

* MIXER LO INPUT
* One sg13_lv_nmos gate, source and drain at vss, and 10 fF of route.
.subckt rtwo_mixer tap vss
xm vss tap vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xroute tap vss cparasitic c=10f
.ends rtwo_mixer

* DUT WITH ITS SOURCES
* en starts at en0 (0 or 1) and rises at ten. kick scales a forward traveling-wave current of
* 14 GHz into the sixteen amplifier nodes for the first 0.2 ns, forward for sense=1 and backward
* for sense=-1, which presets the rotation.
* noise adds a seeded Gaussian current of that rms value at every amplifier node.
* driven=1 leaves out the supply and code sources, so that a deck can drive nsup and nb0 to nb3
* with its own steps through the same 0.2 ohm, 0.5 nH and 50 ohm.
.subckt rtwo_bench vsup=1.2 code=8 en0=1 ten=0.2n bank_at_amp=0 vth=0.072 kick=1m sense=1 noise=0 driven=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* supply
.if (driven == 0)
vsup nsup 0 {vsup}
.endif
rsup nsup nsl 0.2
lsup nsl vdd 0.5n

* control pins
ven nen 0 pwl(0 {en0*vsup} {ten} {en0*vsup} {ten+50p} {vsup})
ren nen en 50
rb0 nb0 b0 50
rb1 nb1 b1 50
rb2 nb2 b2 50
rb3 nb3 b3 50
.if (driven == 0)
vb0 nb0 0 {bit0*vsup}
vb1 nb1 0 {bit1*vsup}
vb2 nb2 0 {bit2*vsup}
vb3 nb3 0 {bit3*vsup}
.endif
vref nref 0 {vth}
rref nref vref 50

xtop vdd 0 en b0 b1 b2 b3 vref ready tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 rtwo_top bank_at_amp={bank_at_amp}

* loads
xl0 tap0 0 rtwo_mixer
xl1 tap1 0 rtwo_mixer
xl2 tap2 0 rtwo_mixer
xl3 tap3 0 rtwo_mixer
xl4 tap4 0 rtwo_mixer
xl5 tap5 0 rtwo_mixer
xl6 tap6 0 rtwo_mixer
xl7 tap7 0 rtwo_mixer
cready ready 0 10f

* forward preset
* Node m of the wave is segment m's P for m < 8 and segment m-8's N above, 22.5 degrees apart.
bk0 0 xtop.a0p i={kick}*(time<0.2n)*sin(2*pi*14e9*time)
bk1 0 xtop.xring.a1p i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*1*pi/8)
bk2 0 xtop.xring.a2p i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*2*pi/8)
bk3 0 xtop.xring.a3p i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*3*pi/8)
bk4 0 xtop.xring.a4p i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*4*pi/8)
bk5 0 xtop.xring.a5p i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*5*pi/8)
bk6 0 xtop.xring.a6p i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*6*pi/8)
bk7 0 xtop.xring.a7p i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*7*pi/8)
bk8 0 xtop.a0n i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*8*pi/8)
bk9 0 xtop.xring.a1n i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*9*pi/8)
bk10 0 xtop.xring.a2n i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*10*pi/8)
bk11 0 xtop.xring.a3n i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*11*pi/8)
bk12 0 xtop.xring.a4n i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*12*pi/8)
bk13 0 xtop.xring.a5n i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*13*pi/8)
bk14 0 xtop.xring.a6n i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*14*pi/8)
bk15 0 xtop.xring.a7n i={kick}*(time<0.2n)*sin(2*pi*14e9*time-{sense}*15*pi/8)

* start-up noise
* Only where asked for, because every trrandom step is a breakpoint that shortens the time step.
.if (noise > 0)
in0 0 xtop.a0p trrandom(2 5p 0 {noise} 0)
in1 0 xtop.xring.a1p trrandom(2 5p 0 {noise} 0)
in2 0 xtop.xring.a2p trrandom(2 5p 0 {noise} 0)
in3 0 xtop.xring.a3p trrandom(2 5p 0 {noise} 0)
in4 0 xtop.xring.a4p trrandom(2 5p 0 {noise} 0)
in5 0 xtop.xring.a5p trrandom(2 5p 0 {noise} 0)
in6 0 xtop.xring.a6p trrandom(2 5p 0 {noise} 0)
in7 0 xtop.xring.a7p trrandom(2 5p 0 {noise} 0)
in8 0 xtop.a0n trrandom(2 5p 0 {noise} 0)
in9 0 xtop.xring.a1n trrandom(2 5p 0 {noise} 0)
in10 0 xtop.xring.a2n trrandom(2 5p 0 {noise} 0)
in11 0 xtop.xring.a3n trrandom(2 5p 0 {noise} 0)
in12 0 xtop.xring.a4n trrandom(2 5p 0 {noise} 0)
in13 0 xtop.xring.a5n trrandom(2 5p 0 {noise} 0)
in14 0 xtop.xring.a6n trrandom(2 5p 0 {noise} 0)
in15 0 xtop.xring.a7n trrandom(2 5p 0 {noise} 0)
.endif
.ends rtwo_bench
