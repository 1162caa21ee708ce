RTWO segment loss table at 14 GHz and code 0, per conductor, against the amplifier's gain
.include netlist/rtwo_tl.spice

.param up=1 fline=14e9 lseg=195 lstubs=120
.csparam fline_level={fline}
.csparam lseg_level={lseg}
.csparam lstubs_level={lstubs}

* The resistor readings come from a copy of the segment built from its leaves, whose inner nets
* keep their schematic names.
.include build/xschem/rtwo_amp.spice
.include build/xschem/rtwo_bank.spice
.include build/xschem/rtwo_buf.spice
.include benches/fixture.spice

* SEGMENT WITH TAP BUFFERS
* As in the amp bench: every node of both conductors on one floating line node, so the common
* mode settles where the amplifier's currents balance, and the upstream node 45 degrees ahead
* through the route of two segments. Amplifier, bank and buffer nodes all carry the same wave, as
* on the lumped line, so each source's current is its own load's.
VS sup 0 {vdd}
RS sup vddr 0.2
XBIAS vddr vbn vplate 0 rtwo_bias
XSEG pa na kpa kna bpa bna spa sna tpa tna 0 0 0 0 vddr vddr vbn vplate 0 rtwo_seg
VPA pa line 0 ac 0.5
VNA na line 0 ac 0.5 180
VKPA kpa line 0 ac 0.5
VKNA kna line 0 ac 0.5 180
VBPA bpa line 0 ac 0.5
VBNA bna line 0 ac 0.5 180
VUPA upa line 0 ac {0.5*up} 45
VUNA una line 0 ac {0.5*up} 225
XRPA upa spa 0 rtwo_route len={2*lseg}
XRNA una sna 0 rtwo_route len={2*lseg}
XMPA tpa 0 rtwo_mixer
XMNA tna 0 rtwo_mixer
CLINE line 0 1m

* SEGMENT WITH DUMMY BUFFERS
* As the ring's odd segments: the buffers unpowered, their supply pin and outputs on vss.
VSD supd 0 {vdd}
RSD supd vddrd 0.2
XBIASD vddrd vbnd vplated 0 rtwo_bias
XSEGD pd nd kpd knd bpd bnd spd snd 0 0 0 0 0 0 vddrd 0 vbnd vplated 0 rtwo_seg
VPD pd lined 0 ac 0.5
VND nd lined 0 ac 0.5 180
VKPD kpd lined 0 ac 0.5
VKND knd lined 0 ac 0.5 180
VBPD bpd lined 0 ac 0.5
VBND bnd lined 0 ac 0.5 180
VUPD upd lined 0 ac {0.5*up} 45
VUND und lined 0 ac {0.5*up} 225
XRPD upd spd 0 rtwo_route len={2*lseg}
XRND und snd 0 rtwo_route len={2*lseg}
CLINED lined 0 1m

* LEAF COPY
VSL supl 0 {vdd}
RSL supl vddrl 0.2
XBIASL vddrl vbnl vplatel 0 rtwo_bias
XLAMP pl nl spl snl vddrl 0 vbnl rtwo_amp
XLBANK pl nl 0 0 0 0 vddrl vplatel 0 rtwo_bank
XLBUFP pl tpl vddrl 0 vbnl rtwo_buf
XLBUFN nl tnl vddrl 0 vbnl rtwo_buf
VPL pl linel 0 ac 0.5
VNL nl linel 0 ac 0.5 180
VUPL upl linel 0 ac {0.5*up} 45
VUNL unl linel 0 ac {0.5*up} 225
XRPL upl spl 0 rtwo_route len={2*lseg}
XRNL unl snl 0 rtwo_route len={2*lseg}
XMPL tpl 0 rtwo_mixer
XMNL tnl 0 rtwo_mixer
CLINEL linel 0 1m

* Copies of the leaves' bias resistors, for their resistance at the corner.
VRB rb 0 dc 0.1
XRB rb 0 0 rhigh w=0.5u l=8u m=1 b=0
VRBUFN rbufn 0 dc 0.1
XRBUFN rbufn 0 0 rhigh w=0.5u l=3.5u m=1 b=0
VRBUFP1 rbufp1 0 dc 0.1
XRBUFP1 rbufp1 0 0 rhigh w=0.5u l=5u m=1 b=0
VRBUFP2 rbufp2 0 dc 0.1
XRBUFP2 rbufp2 0 0 rhigh w=0.5u l=9.5u m=1 b=0
VRAMP ramp 0 dc 0.1
XRAMP ramp 0 0 rhigh w=0.5u l=1.0u m=1 b=0

* LINE
* One segment of line in the odd mode, open and shorted at its far end, for its shunt loss and
* the shunt equivalent of its series loss at resonance, G + R C / L.
VLO lop 0 ac 0.5
VLON lon 0 ac 0.5 180
XLO lop lon loe1 loe2 0 rtwo_tl len={lseg}
VLS lsp 0 ac 0.5
VLSN lsn 0 ac 0.5 180
XLS lsp lsn 0 0 0 rtwo_tl len={lseg}

.control
set noaskquit
let omega = 2*pi*fline_level
op
let r_bank = 0.1 / -i(vrb)
let r_bufn = 0.1 / -i(vrbufn)
let r_bufp1 = 0.1 / -i(vrbufp1)
let r_bufp2 = 0.1 / -i(vrbufp2)
let r_amp = 0.1 / -i(vramp)
set r_bank = "$&r_bank"
set r_bufn = "$&r_bufn"
set r_bufp1 = "$&r_bufp1"
set r_bufp2 = "$&r_bufp2"
set r_amp = "$&r_amp"
let vcm_v = v(line)
echo "vcm_v = $&vcm_v"

* FORWARD WAVE
ac lin 1 $&fline_level $&fline_level
let vc = v(pa) - v(na)
let y = (i(vna) - i(vpa)) / vc
let amp_gain_ms = -1e3 * real(y)
let g_pair_ms = amp_gain_ms / 2
let y = (i(vkna) - i(vkpa)) / vc
let bank_ms = 1e3 * real(y)
let y = (i(vbna) - i(vbpa)) / vc
let buf_tap_ms = 1e3 * real(y)
let y = (i(vbnd) - i(vbpd)) / vc
let buf_dummy_ms = 1e3 * real(y)
let y = (i(vuna) - i(vupa)) / (v(upa) - v(una))
let route_ms = 1e3 * real(y)

* Power in each bias resistor of the P side, as a conductance at the conductor's voltage.
let vl = abs(v(pl) - v(linel))
let bank_res_ms = 0
foreach bit 0 1 2 3
  let drop = abs(v(xlbank.plate_p$bit) - v(xlbank.level$bit))
  let bank_res_ms = bank_res_ms + drop * drop / $r_bank
  let drop = abs(v(xlbank.gate_p$bit) - v(xlbank.drive$bit))
  let bank_res_ms = bank_res_ms + drop * drop / $r_bank
end
let bank_res_ms = 1e3 * bank_res_ms / (vl * vl)
let drop_n = abs(v(xlbufp.gn) - v(vbnl))
let drop_p1 = abs(v(xlbufp.gp) - v(xlbufp.vbp))
let drop_p2 = abs(v(tpl) - v(xlbufp.gp))
let buf_res_ms = drop_n * drop_n / $r_bufn + drop_p1 * drop_p1 / $r_bufp1 + drop_p2 * drop_p2 / $r_bufp2
let buf_res_ms = 1e3 * buf_res_ms / (vl * vl)
let drop = abs(v(xlamp.vbp) - v(xlamp.gate_p))
let amp_res_ms = 1e3 * drop * drop / $r_amp / (vl * vl)

let y = (i(vlon) - i(vlo)) / (v(lop) - v(lon))
let g_open = real(y)
let c_line = imag(y) / omega
let z = (v(lsp) - v(lsn)) / (i(vlsn) - i(vls))
let r_line = real(z)
let l_line = imag(z) / omega
let line_ms = 1e3 * (g_open + r_line * c_line / l_line)
let stubs_ms = line_ms * lstubs_level / lseg_level
let line_q = omega * c_line / (line_ms / 1e3)

set amp_gain_ms = "$&amp_gain_ms"
set g_pair_ms = "$&g_pair_ms"
set line_ms = "$&line_ms"
set stubs_ms = "$&stubs_ms"
set bank_ms = "$&bank_ms"
set buf_tap_ms = "$&buf_tap_ms"
set buf_dummy_ms = "$&buf_dummy_ms"
set route_ms = "$&route_ms"
set bank_res_ms = "$&bank_res_ms"
set buf_res_ms = "$&buf_res_ms"
set amp_res_ms = "$&amp_res_ms"
set line_q = "$&line_q"

* AMPLIFIER WITHOUT ITS DRIVE
alterparam up=0
reset
ac lin 1 $&fline_level $&fline_level
let y = (i(vna) - i(vpa)) / (v(pa) - v(na))
let amp_out_ms = 1e3 * real(y)

* TABLE
* The buffer share is the mean of a tap and a dummy segment. The amplifier's own output and its
* gate resistors sit inside its gain and the route's input, so they are listed but not added.
let loss_ms = $line_ms + $stubs_ms + $bank_ms + ($buf_tap_ms + $buf_dummy_ms) / 2 + $route_ms
let gain_over_loss = $amp_gain_ms / loss_ms
echo "line_ms = $line_ms"
echo "stubs_ms = $stubs_ms"
echo "bank_ms = $bank_ms"
echo "buf_tap_ms = $buf_tap_ms"
echo "buf_dummy_ms = $buf_dummy_ms"
echo "route_ms = $route_ms"
echo "bank_res_ms = $bank_res_ms"
echo "buf_res_ms = $buf_res_ms"
echo "amp_res_ms = $amp_res_ms"
echo "amp_gain_ms = $amp_gain_ms"
echo "g_pair_ms = $g_pair_ms"
echo "line_q = $line_q"
echo "amp_out_ms = $&amp_out_ms"
echo "loss_ms = $&loss_ms"
echo "gain_over_loss = $&gain_over_loss"
.endc
.end
