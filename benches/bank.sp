rtwo_bank per-bit capacitance and unit Q, the drawn bank and its off capacitance against vddr

.param code=0 dv=0 fline=14e9
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.csparam fline_level={fline}

* The bank is a leaf inside rtwo_seg, so its netlist comes in here for the per-bit readings.
.include build/xschem/rtwo_bank.spice

* SUPPLY AND LEVEL
* The bias runs from the same vddr as the bank, as in the ring, so a supply step moves both.
Vsup sup 0 {vdd+dv}
Rsup sup vddr 0.2
XBIAS vddr vbn vplate 0 rtwo_bias
Vb0 b0 0 {bit0*(vdd+dv)}
Vb1 b1 0 {bit1*(vdd+dv)}
Vb2 b2 0 {bit2*(vdd+dv)}
Vb3 b3 0 {bit3*(vdd+dv)}

* ONE BANK
* Both conductors in antiphase about the line's common mode. Each bit's current is read from its
* plate voltage across a copy of its own capacitors, so the copies must keep the bank's sizes.
.param unit_side=2.57u bit0_side=2.66u
Vline line 0 {0.5*vdd}
Vp p line 0 ac 0.5
Vn n line 0 ac 0.5 180
XBANK p n b0 b1 b2 b3 vddr vplate 0 rtwo_bank
Vr0 r0 0 ac 1
XR0 r0 0 cap_cmim w={bit0_side} l={bit0_side} m=1
Vr1 r1 0 ac 1
XR1 r1 0 cap_cmim w={unit_side} l={unit_side} m=2
Vr2 r2 0 ac 1
XR2 r2 0 cap_cmim w={unit_side} l={unit_side} m=4
Vr3 r3 0 ac 1
XR3 r3 0 cap_cmim w={unit_side} l={unit_side} m=8

* DRAWN BANK
* The segment's bank nodes, every other pin on the line's common mode. The figures are those of the
* segment that signoff supplies, extracted unless --schematic.
Vkp kp line 0 ac 0.5
Vkn kn line 0 ac 0.5 180
XSEG line line kp kn line line line line tp tn b0 b1 b2 b3 vddr vddr vbn vplate 0 rtwo_seg

.control
set noaskquit
let omega = 2*pi*fline_level

* CODE 0, EVERY SWITCH ON
alterparam code=0
alterparam dv=0
reset
op
let level_on = abs(v(xbank.level0))
foreach bit 1 2 3
  let level = abs(v(xbank.level$bit))
  if level > level_on
    let level_on = level
  end
end
echo "level_on_v = $&level_on"
ac lin 1 $&fline_level $&fline_level
let y = -i(vr0) * (v(p) - v(xbank.plate_p0)) / v(p)
let bit0_on_ff = 1e15 * imag(y) / omega
let bit0_q = imag(y) / real(y)
let y = -i(vr1) * (v(p) - v(xbank.plate_p1)) / v(p)
let bit1_on_ff = 1e15 * imag(y) / omega
let bit1_q = imag(y) / real(y)
let y = -i(vr2) * (v(p) - v(xbank.plate_p2)) / v(p)
let bit2_on_ff = 1e15 * imag(y) / omega
let bit2_q = imag(y) / real(y)
let y = -i(vr3) * (v(p) - v(xbank.plate_p3)) / v(p)
let bit3_on_ff = 1e15 * imag(y) / omega
let bit3_q = imag(y) / real(y)
let y = (i(vkn) - i(vkp)) / (v(kp) - v(kn))
let bank_on_ff = 1e15 * imag(y) / omega
let bank_q = imag(y) / real(y)
set bit0_on = "$&bit0_on_ff"
set bit1_on = "$&bit1_on_ff"
set bit2_on = "$&bit2_on_ff"
set bit3_on = "$&bit3_on_ff"
set bank_on = "$&bank_on_ff"
echo "bit0_q = $&bit0_q"
echo "bit1_q = $&bit1_q"
echo "bit2_q = $&bit2_q"
echo "bit3_q = $&bit3_q"
echo "bank_q = $&bank_q"

* CODE 15, EVERY SWITCH OFF
alterparam code=15
reset
op
let level_off = v(xbank.level0)
foreach bit 1 2 3
  let level = v(xbank.level$bit)
  if level < level_off
    let level_off = level
  end
end
echo "level_off_v = $&level_off"
let vplate_v = v(vplate)
echo "vplate_v = $&vplate_v"
ac lin 1 $&fline_level $&fline_level
let y = -i(vr0) * (v(p) - v(xbank.plate_p0)) / v(p)
let bit0_off_ff = 1e15 * imag(y) / omega
let y = -i(vr1) * (v(p) - v(xbank.plate_p1)) / v(p)
let bit1_off_ff = 1e15 * imag(y) / omega
let y = -i(vr2) * (v(p) - v(xbank.plate_p2)) / v(p)
let bit2_off_ff = 1e15 * imag(y) / omega
let y = -i(vr3) * (v(p) - v(xbank.plate_p3)) / v(p)
let bit3_off_ff = 1e15 * imag(y) / omega
let y = (i(vkn) - i(vkp)) / (v(kp) - v(kn))
let bank_off_ff = 1e15 * imag(y) / omega
let bank_off_q = imag(y) / real(y)
echo "bit0_on_ff = $bit0_on"
echo "bit0_off_ff = $&bit0_off_ff"
let ratio = $bit0_on / bit0_off_ff
echo "bit0_ratio = $&ratio"
echo "bit1_on_ff = $bit1_on"
echo "bit1_off_ff = $&bit1_off_ff"
let ratio = $bit1_on / bit1_off_ff
echo "bit1_ratio = $&ratio"
echo "bit2_on_ff = $bit2_on"
echo "bit2_off_ff = $&bit2_off_ff"
let ratio = $bit2_on / bit2_off_ff
echo "bit2_ratio = $&ratio"
echo "bit3_on_ff = $bit3_on"
echo "bit3_off_ff = $&bit3_off_ff"
let ratio = $bit3_on / bit3_off_ff
echo "bit3_ratio = $&ratio"
echo "bank_on_ff = $bank_on"
echo "bank_off_ff = $&bank_off_ff"
let ratio = $bank_on / bank_off_ff
echo "bank_ratio = $&ratio"
echo "bank_off_q = $&bank_off_q"

* CODE 15 AT VDDR +/- 20 MV
alterparam dv=0.02
reset
op
let vplate_v = v(vplate)
set vplate_hi = "$&vplate_v"
ac lin 1 $&fline_level $&fline_level
let y = (i(vkn) - i(vkp)) / (v(kp) - v(kn))
let c_hi = 1e15 * imag(y) / omega
set bank_hi = "$&c_hi"
alterparam dv=-0.02
reset
op
let vplate_v = v(vplate)
set vplate_lo = "$&vplate_v"
ac lin 1 $&fline_level $&fline_level
let y = (i(vkn) - i(vkp)) / (v(kp) - v(kn))
let c_lo = 1e15 * imag(y) / omega
let slope = ($bank_hi - c_lo) / 0.04
echo "bank_dc_dv_ff_per_v = $&slope"
let slope = 1e3 * ($vplate_hi - $vplate_lo) / 0.04
echo "vplate_mv_per_v = $&slope"
.endc
.end
