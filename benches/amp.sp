RTWO amplifier and steering at the balance point

* The amplifier and buffer are leaves inside rtwo_seg, which the deck does not place, so their
* netlists come in here.
.include build/xschem/rtwo_amp.spice
.include build/xschem/rtwo_buf.spice

* SUPPLY AND BIAS
VSUP sup 0 {vdd}
RSUP sup vddr 0.2
VAMP vddr vdd_amp 0
XBIAS vddr vbn 0 rtwo_bias

* AMPLIFIER
* The line and the previous segment sit on one floating node, so the common mode
* settles where the PMOS and NMOS currents balance, as it does in the ring.
XAMP p n sp sn vdd_amp 0 vbn rtwo_amp
VP p line 0 ac 0
VN n line 0 ac 0
VSP sp line 0 ac 0
VSN sn line 0 ac 0
CLINE line 0 1m

* TAP BUFFER
* On the same line node, into a copy of the mixer's LO input.
XBUF buf tap vddr 0 rtwo_buf
VBUF buf line 0 ac 0
XMIX 0 tap 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
XROUTE tap 0 cparasitic c=10f

.control
op
let i_seg_ma = 1e3 * i(vamp)
echo "i_seg_ma = $&i_seg_ma"
let vbn_v = v(vbn)
echo "vbn_v = $&vbn_v"
let vcm_v = v(line)
echo "vcm_v = $&vcm_v"

* ONE INVERTER, N TO P
* Below the coupling corner only the PMOS sees n, so 1 MHz gives the PMOS gm.
alter @vn[acmag] = 1
ac lin 1 1e6 1e6
let y_low = -i(vp) / (v(n) - v(line))
ac lin 1 14e9 14e9
let y_high = -i(vp) / (v(n) - v(line))
let gm_p_ms = 1e3 * real(ac1.y_low)
echo "gm_p_ms = $&gm_p_ms"
let gm_n_ms = 1e3 * real(y_high) - gm_p_ms
echo "gm_n_ms = $&gm_n_ms"

* PAIR, DIFFERENTIAL
alter @vp[acmag] = 0.5
alter @vn[acmag] = 0.5
alter @vn[acphase] = 180
ac lin 1 14e9 14e9
let y_pair = (i(vn) - i(vp)) / (2 * (v(p) - v(n)))
let g_pair_ms = -1e3 * real(y_pair)
echo "g_pair_ms = $&g_pair_ms"
let c_amp_ff = 1e15 * imag(y_pair) / (2 * pi * 14e9)
echo "c_amp_ff = $&c_amp_ff"

* STEERING, DIFFERENTIAL
* The forward and backward figures rotate one response by the 22.5 deg segment
* phase, which is the same as driving sp and sn at +/-22.5 deg.
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac lin 1 14e9 14e9
let y_steer = (i(vn) - i(vp)) / (2 * (v(sp) - v(sn)))
let segment = 22.5 * pi / 180
let g_steer_fwd_ms = -1e3 * (real(y_steer) * cos(segment) - imag(y_steer) * sin(segment))
echo "g_steer_fwd_ms = $&g_steer_fwd_ms"
let g_steer_bwd_ms = -1e3 * (real(y_steer) * cos(segment) + imag(y_steer) * sin(segment))
echo "g_steer_bwd_ms = $&g_steer_bwd_ms"
let lag = v(xamp.steer_p) / v(sn)
let lag_deg = -180 / pi * ph(lag)
echo "lag_deg = $&lag_deg"
let gm_steer_ms = -2e3 * real(y_steer / lag)
echo "gm_steer_ms = $&gm_steer_ms"
let y_input = (i(vsn) - i(vsp)) / (2 * (v(sp) - v(sn)))
let c_steer_in_ff = 1e15 * imag(y_input) / (2 * pi * 14e9)
echo "c_steer_in_ff = $&c_steer_in_ff"
let g_steer_in_ms = 1e3 * real(y_input)
echo "g_steer_in_ms = $&g_steer_in_ms"

* BUFFER INPUT
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vbuf[acmag] = 1
ac lin 1 14e9 14e9
let y_buf = -i(vbuf) / (v(buf) - v(line))
let c_buf_ff = 1e15 * imag(y_buf) / (2 * pi * 14e9)
echo "c_buf_ff = $&c_buf_ff"
.endc

.end
