RTWO amplifier: direction, growth from noise and tap buffer capacitance
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice

.param sense=1 code=0

* ONE SEGMENT
* Local and upstream nodes of both conductors hang from one floating node, so the common mode
* settles where the PMOS and NMOS currents balance, as on the Moebius line. The upstream node
* reaches the amplifier through a route of two segments, 45 degrees ahead for a forward wave
* (sense 1) and behind for a backward one. Bank and buffers hang from their own sources, which
* keep their currents out of the amplifier's.
VSA supa 0 {vdd}
RSA supa vddra 0.2
XBIASA vddra vbna vplatea 0 rtwo_bias
XSEGA pa na kpa kna bpa bna spa sna tpa tna 0 0 0 0 vddra vddra vbna vplatea 0 rtwo_seg
VPA pa linea 0 ac 0.5
VNA na linea 0 ac 0.5 180
VUPA upa linea 0 ac 0.5 {sense*45}
VUNA una linea 0 ac 0.5 {sense*45+180}
XRPA upa spa 0 rtwo_route len=390
XRNA una sna 0 rtwo_route len=390
VKPA kpa linea 0
VKNA kna linea 0
VBPA bpa linea 0
VBNA bna linea 0
XMPA tpa 0 rtwo_mixer
XMNA tna 0 rtwo_mixer
CLINEA linea 0 1m

* SEGMENT AT VDD +0.02 V
* Only the P buffer's input is driven, for its capacitance against supply.
VSH suph 0 {vdd+0.02}
RSH suph vddrh 0.2
XBIASH vddrh vbnh vplateh 0 rtwo_bias
XSEGH ph nh ph nh bph bnh ph nh tph tnh 0 0 0 0 vddrh vddrh vbnh vplateh 0 rtwo_seg
VPH ph lineh 0
VNH nh lineh 0
VBPH bph lineh 0 ac 1
VBNH bnh lineh 0
XMPH tph 0 rtwo_mixer
XMNH tnh 0 rtwo_mixer
CLINEH lineh 0 1m

* SEGMENT AT VDD -0.02 V
* Only the P buffer's input is driven, for its capacitance against supply.
VSL supl 0 {vdd-0.02}
RSL supl vddrl 0.2
XBIASL vddrl vbnl vplatel 0 rtwo_bias
XSEGL pl nl pl nl bpl bnl pl nl tpl tnl 0 0 0 0 vddrl vddrl vbnl vplatel 0 rtwo_seg
VPL pl linel 0
VNL nl linel 0
VBPL bpl linel 0 ac 1
VBNL bnl linel 0
XMPL tpl 0 rtwo_mixer
XMNL tnl 0 rtwo_mixer
CLINEL linel 0 1m

* WHOLE RING, SMALL SIGNAL
* Currents phased as a forward (sense 1) or backward wave into the sixteen amplifier nodes, at
* the ring's unstable operating point. The wave's pole gives its growth rate from noise.
xb rtwo_bench vsup={vdd} code={code} kick=0
iac0 0 xb.xtop.a0p dc 0 ac 1u {-sense*0*22.5}
iac1 0 xb.xtop.xring.a1p dc 0 ac 1u {-sense*1*22.5}
iac2 0 xb.xtop.xring.a2p dc 0 ac 1u {-sense*2*22.5}
iac3 0 xb.xtop.xring.a3p dc 0 ac 1u {-sense*3*22.5}
iac4 0 xb.xtop.xring.a4p dc 0 ac 1u {-sense*4*22.5}
iac5 0 xb.xtop.xring.a5p dc 0 ac 1u {-sense*5*22.5}
iac6 0 xb.xtop.xring.a6p dc 0 ac 1u {-sense*6*22.5}
iac7 0 xb.xtop.xring.a7p dc 0 ac 1u {-sense*7*22.5}
iac8 0 xb.xtop.a0n dc 0 ac 1u {-sense*8*22.5}
iac9 0 xb.xtop.xring.a1n dc 0 ac 1u {-sense*9*22.5}
iac10 0 xb.xtop.xring.a2n dc 0 ac 1u {-sense*10*22.5}
iac11 0 xb.xtop.xring.a3n dc 0 ac 1u {-sense*11*22.5}
iac12 0 xb.xtop.xring.a4n dc 0 ac 1u {-sense*12*22.5}
iac13 0 xb.xtop.xring.a5n dc 0 ac 1u {-sense*13*22.5}
iac14 0 xb.xtop.xring.a6n dc 0 ac 1u {-sense*14*22.5}
iac15 0 xb.xtop.xring.a7n dc 0 ac 1u {-sense*15*22.5}

.control
set wr_singlescale
set wr_vecnames
op
let i_seg_ma = -1e3 * i(vsa)
echo "i_seg_ma = $&i_seg_ma"
let vcm_seg_v = v(linea)
echo "vcm_seg_v = $&vcm_seg_v"
let vcm_v = v(xb.xtop.a0p)
echo "vcm_v = $&vcm_v"
let vbn_v = v(vbna)
echo "vbn_v = $&vbn_v"

* CODE 0, FORWARD
alterparam code=0
alterparam sense=1
reset
ac lin 121 6e9 18e9
let omega = 2 * pi * real(frequency)
let y = (i(vna) - i(vpa)) / (2 * (v(pa) - v(na)))
let g_ms = -1e3 * real(y)
let c_ff = 1e15 * imag(y) / omega
let yu = (i(vuna) - i(vupa)) / (2 * (v(upa) - v(una)))
let g_up_ms = 1e3 * real(yu)
let c_up_ff = 1e15 * imag(yu) / omega
let c_buf_hi_ff = 1e15 * imag(-i(vbph) / (v(bph) - v(lineh))) / omega
let c_buf_lo_ff = 1e15 * imag(-i(vbpl) / (v(bpl) - v(linel))) / omega
let wave = 0
let wave = wave + v(xb.xtop.a0p)*(1.000000) + j(v(xb.xtop.a0p))*(0.000000)
let wave = wave + v(xb.xtop.xring.a1p)*(0.923880) + j(v(xb.xtop.xring.a1p))*(0.382683)
let wave = wave + v(xb.xtop.xring.a2p)*(0.707107) + j(v(xb.xtop.xring.a2p))*(0.707107)
let wave = wave + v(xb.xtop.xring.a3p)*(0.382683) + j(v(xb.xtop.xring.a3p))*(0.923880)
let wave = wave + v(xb.xtop.xring.a4p)*(0.000000) + j(v(xb.xtop.xring.a4p))*(1.000000)
let wave = wave + v(xb.xtop.xring.a5p)*(-0.382683) + j(v(xb.xtop.xring.a5p))*(0.923880)
let wave = wave + v(xb.xtop.xring.a6p)*(-0.707107) + j(v(xb.xtop.xring.a6p))*(0.707107)
let wave = wave + v(xb.xtop.xring.a7p)*(-0.923880) + j(v(xb.xtop.xring.a7p))*(0.382683)
let wave = wave + v(xb.xtop.a0n)*(-1.000000) + j(v(xb.xtop.a0n))*(0.000000)
let wave = wave + v(xb.xtop.xring.a1n)*(-0.923880) + j(v(xb.xtop.xring.a1n))*(-0.382683)
let wave = wave + v(xb.xtop.xring.a2n)*(-0.707107) + j(v(xb.xtop.xring.a2n))*(-0.707107)
let wave = wave + v(xb.xtop.xring.a3n)*(-0.382683) + j(v(xb.xtop.xring.a3n))*(-0.923880)
let wave = wave + v(xb.xtop.xring.a4n)*(-0.000000) + j(v(xb.xtop.xring.a4n))*(-1.000000)
let wave = wave + v(xb.xtop.xring.a5n)*(0.382683) + j(v(xb.xtop.xring.a5n))*(-0.923880)
let wave = wave + v(xb.xtop.xring.a6n)*(0.707107) + j(v(xb.xtop.xring.a6n))*(-0.707107)
let wave = wave + v(xb.xtop.xring.a7n)*(0.923880) + j(v(xb.xtop.xring.a7n))*(-0.382683)
let wave_re = real(wave)
let wave_im = imag(wave)
wrdata amp_c0_fwd.txt g_ms c_ff g_up_ms c_up_ff c_buf_hi_ff c_buf_lo_ff wave_re wave_im

* CODE 0, BACKWARD
alterparam code=0
alterparam sense=-1
reset
ac lin 121 6e9 18e9
let omega = 2 * pi * real(frequency)
let y = (i(vna) - i(vpa)) / (2 * (v(pa) - v(na)))
let g_ms = -1e3 * real(y)
let c_ff = 1e15 * imag(y) / omega
let yu = (i(vuna) - i(vupa)) / (2 * (v(upa) - v(una)))
let g_up_ms = 1e3 * real(yu)
let c_up_ff = 1e15 * imag(yu) / omega
let c_buf_hi_ff = 1e15 * imag(-i(vbph) / (v(bph) - v(lineh))) / omega
let c_buf_lo_ff = 1e15 * imag(-i(vbpl) / (v(bpl) - v(linel))) / omega
let wave = 0
let wave = wave + v(xb.xtop.a0p)*(1.000000) + j(v(xb.xtop.a0p))*(0.000000)
let wave = wave + v(xb.xtop.xring.a1p)*(0.923880) + j(v(xb.xtop.xring.a1p))*(-0.382683)
let wave = wave + v(xb.xtop.xring.a2p)*(0.707107) + j(v(xb.xtop.xring.a2p))*(-0.707107)
let wave = wave + v(xb.xtop.xring.a3p)*(0.382683) + j(v(xb.xtop.xring.a3p))*(-0.923880)
let wave = wave + v(xb.xtop.xring.a4p)*(0.000000) + j(v(xb.xtop.xring.a4p))*(-1.000000)
let wave = wave + v(xb.xtop.xring.a5p)*(-0.382683) + j(v(xb.xtop.xring.a5p))*(-0.923880)
let wave = wave + v(xb.xtop.xring.a6p)*(-0.707107) + j(v(xb.xtop.xring.a6p))*(-0.707107)
let wave = wave + v(xb.xtop.xring.a7p)*(-0.923880) + j(v(xb.xtop.xring.a7p))*(-0.382683)
let wave = wave + v(xb.xtop.a0n)*(-1.000000) + j(v(xb.xtop.a0n))*(-0.000000)
let wave = wave + v(xb.xtop.xring.a1n)*(-0.923880) + j(v(xb.xtop.xring.a1n))*(0.382683)
let wave = wave + v(xb.xtop.xring.a2n)*(-0.707107) + j(v(xb.xtop.xring.a2n))*(0.707107)
let wave = wave + v(xb.xtop.xring.a3n)*(-0.382683) + j(v(xb.xtop.xring.a3n))*(0.923880)
let wave = wave + v(xb.xtop.xring.a4n)*(-0.000000) + j(v(xb.xtop.xring.a4n))*(1.000000)
let wave = wave + v(xb.xtop.xring.a5n)*(0.382683) + j(v(xb.xtop.xring.a5n))*(0.923880)
let wave = wave + v(xb.xtop.xring.a6n)*(0.707107) + j(v(xb.xtop.xring.a6n))*(0.707107)
let wave = wave + v(xb.xtop.xring.a7n)*(0.923880) + j(v(xb.xtop.xring.a7n))*(0.382683)
let wave_re = real(wave)
let wave_im = imag(wave)
wrdata amp_c0_bwd.txt g_ms c_ff g_up_ms c_up_ff c_buf_hi_ff c_buf_lo_ff wave_re wave_im

* CODE 15, FORWARD
alterparam code=15
alterparam sense=1
reset
ac lin 121 6e9 18e9
let omega = 2 * pi * real(frequency)
let y = (i(vna) - i(vpa)) / (2 * (v(pa) - v(na)))
let g_ms = -1e3 * real(y)
let c_ff = 1e15 * imag(y) / omega
let yu = (i(vuna) - i(vupa)) / (2 * (v(upa) - v(una)))
let g_up_ms = 1e3 * real(yu)
let c_up_ff = 1e15 * imag(yu) / omega
let c_buf_hi_ff = 1e15 * imag(-i(vbph) / (v(bph) - v(lineh))) / omega
let c_buf_lo_ff = 1e15 * imag(-i(vbpl) / (v(bpl) - v(linel))) / omega
let wave = 0
let wave = wave + v(xb.xtop.a0p)*(1.000000) + j(v(xb.xtop.a0p))*(0.000000)
let wave = wave + v(xb.xtop.xring.a1p)*(0.923880) + j(v(xb.xtop.xring.a1p))*(0.382683)
let wave = wave + v(xb.xtop.xring.a2p)*(0.707107) + j(v(xb.xtop.xring.a2p))*(0.707107)
let wave = wave + v(xb.xtop.xring.a3p)*(0.382683) + j(v(xb.xtop.xring.a3p))*(0.923880)
let wave = wave + v(xb.xtop.xring.a4p)*(0.000000) + j(v(xb.xtop.xring.a4p))*(1.000000)
let wave = wave + v(xb.xtop.xring.a5p)*(-0.382683) + j(v(xb.xtop.xring.a5p))*(0.923880)
let wave = wave + v(xb.xtop.xring.a6p)*(-0.707107) + j(v(xb.xtop.xring.a6p))*(0.707107)
let wave = wave + v(xb.xtop.xring.a7p)*(-0.923880) + j(v(xb.xtop.xring.a7p))*(0.382683)
let wave = wave + v(xb.xtop.a0n)*(-1.000000) + j(v(xb.xtop.a0n))*(0.000000)
let wave = wave + v(xb.xtop.xring.a1n)*(-0.923880) + j(v(xb.xtop.xring.a1n))*(-0.382683)
let wave = wave + v(xb.xtop.xring.a2n)*(-0.707107) + j(v(xb.xtop.xring.a2n))*(-0.707107)
let wave = wave + v(xb.xtop.xring.a3n)*(-0.382683) + j(v(xb.xtop.xring.a3n))*(-0.923880)
let wave = wave + v(xb.xtop.xring.a4n)*(-0.000000) + j(v(xb.xtop.xring.a4n))*(-1.000000)
let wave = wave + v(xb.xtop.xring.a5n)*(0.382683) + j(v(xb.xtop.xring.a5n))*(-0.923880)
let wave = wave + v(xb.xtop.xring.a6n)*(0.707107) + j(v(xb.xtop.xring.a6n))*(-0.707107)
let wave = wave + v(xb.xtop.xring.a7n)*(0.923880) + j(v(xb.xtop.xring.a7n))*(-0.382683)
let wave_re = real(wave)
let wave_im = imag(wave)
wrdata amp_c15_fwd.txt g_ms c_ff g_up_ms c_up_ff c_buf_hi_ff c_buf_lo_ff wave_re wave_im

* CODE 15, BACKWARD
alterparam code=15
alterparam sense=-1
reset
ac lin 121 6e9 18e9
let omega = 2 * pi * real(frequency)
let y = (i(vna) - i(vpa)) / (2 * (v(pa) - v(na)))
let g_ms = -1e3 * real(y)
let c_ff = 1e15 * imag(y) / omega
let yu = (i(vuna) - i(vupa)) / (2 * (v(upa) - v(una)))
let g_up_ms = 1e3 * real(yu)
let c_up_ff = 1e15 * imag(yu) / omega
let c_buf_hi_ff = 1e15 * imag(-i(vbph) / (v(bph) - v(lineh))) / omega
let c_buf_lo_ff = 1e15 * imag(-i(vbpl) / (v(bpl) - v(linel))) / omega
let wave = 0
let wave = wave + v(xb.xtop.a0p)*(1.000000) + j(v(xb.xtop.a0p))*(0.000000)
let wave = wave + v(xb.xtop.xring.a1p)*(0.923880) + j(v(xb.xtop.xring.a1p))*(-0.382683)
let wave = wave + v(xb.xtop.xring.a2p)*(0.707107) + j(v(xb.xtop.xring.a2p))*(-0.707107)
let wave = wave + v(xb.xtop.xring.a3p)*(0.382683) + j(v(xb.xtop.xring.a3p))*(-0.923880)
let wave = wave + v(xb.xtop.xring.a4p)*(0.000000) + j(v(xb.xtop.xring.a4p))*(-1.000000)
let wave = wave + v(xb.xtop.xring.a5p)*(-0.382683) + j(v(xb.xtop.xring.a5p))*(-0.923880)
let wave = wave + v(xb.xtop.xring.a6p)*(-0.707107) + j(v(xb.xtop.xring.a6p))*(-0.707107)
let wave = wave + v(xb.xtop.xring.a7p)*(-0.923880) + j(v(xb.xtop.xring.a7p))*(-0.382683)
let wave = wave + v(xb.xtop.a0n)*(-1.000000) + j(v(xb.xtop.a0n))*(-0.000000)
let wave = wave + v(xb.xtop.xring.a1n)*(-0.923880) + j(v(xb.xtop.xring.a1n))*(0.382683)
let wave = wave + v(xb.xtop.xring.a2n)*(-0.707107) + j(v(xb.xtop.xring.a2n))*(0.707107)
let wave = wave + v(xb.xtop.xring.a3n)*(-0.382683) + j(v(xb.xtop.xring.a3n))*(0.923880)
let wave = wave + v(xb.xtop.xring.a4n)*(-0.000000) + j(v(xb.xtop.xring.a4n))*(1.000000)
let wave = wave + v(xb.xtop.xring.a5n)*(0.382683) + j(v(xb.xtop.xring.a5n))*(0.923880)
let wave = wave + v(xb.xtop.xring.a6n)*(0.707107) + j(v(xb.xtop.xring.a6n))*(0.707107)
let wave = wave + v(xb.xtop.xring.a7n)*(0.923880) + j(v(xb.xtop.xring.a7n))*(0.382683)
let wave_re = real(wave)
let wave_im = imag(wave)
wrdata amp_c15_bwd.txt g_ms c_ff g_up_ms c_up_ff c_buf_hi_ff c_buf_lo_ff wave_re wave_im

.endc
.end
