Bias block bench: supply ramp, MODE steps, core and buffer tails, IREF missing
.include ../cells/bias.sp

* CORNER
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.20
.param vemit=0.30
.temp 27

.param iref=100u
.param ramp=1
.param ibase=10u
.param tmode_up=20n
.param tmode_down=40n
.options method=gear reltol=1e-4
.csparam ibase={ibase}
.csparam tmode_up={tmode_up}
.csparam tmode_down={tmode_down}

* SUPPLY AND INPUTS
VDD VDD 0 pwl(0 {vdd*(1-ramp)} 0.1n {vdd*(1-ramp)} 1.1n {vdd})
IREF IREF 0 dc {iref}
RIREF IREF 0 1meg
VMODE MODEIN 0 pwl(0 0 {tmode_up} 0 {tmode_up+50p} {vdd} {tmode_down} {vdd} {tmode_down+50p} 0)
RMODE MODEIN MODE 1k

XBIAS IREF MODE VDD 0 BIAS_A BIAS_BC TAIL_A TAIL_BC VBAND VTREF BUFB bias

* CORE TAILS
* drains held at the emitter level of the corner
VEA1 EA1 0 {vemit}
VEA2 EA2 0 {vemit}
VEB1 EB1 0 {vemit}
VEB2 EB2 0 {vemit}
VEC1 EC1 0 {vemit}
VEC2 EC2 0 {vemit}
VEBUF EBUF 0 {vemit}
XTA1 EA1 TAIL_A 0 0 sg13_lv_nmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XTA2 EA2 TAIL_A 0 0 sg13_lv_nmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XTB1 EB1 TAIL_BC 0 0 sg13_lv_nmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XTB2 EB2 TAIL_BC 0 0 sg13_lv_nmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XTC1 EC1 TAIL_BC 0 0 sg13_lv_nmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XTC2 EC2 TAIL_BC 0 0 sg13_lv_nmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XTBUF EBUF BUFB 0 0 sg13_lv_nmos w=100u l=0.3u ng=20 as=20.4p ad=18.5p ps=125.2u pd=107.4u

* BASE LOAD
* worst-case base current of every HBT, two on BIAS_A and four on BIAS_BC
* off until 30 ns, so the unloaded level is read in triple-push at 29 ns
IBA BIAS_A 0 pwl(0 0 30n 0 30.1n {2*ibase})
IBBC BIAS_BC 0 pwl(0 0 30n 0 30.1n {4*ibase})

* VARACTOR FEEDS
XCV1 VBAND 0 cap_cmim w=36u l=36u
XCV2 VBAND 0 cap_cmim w=36u l=36u
XCV3 VBAND 0 cap_cmim w=36u l=36u
XCT1 VTREF 0 cap_cmim w=36u l=36u
XCT2 VTREF 0 cap_cmim w=36u l=36u
XCT3 VTREF 0 cap_cmim w=36u l=36u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6

* DC POINT
alterparam ramp=0
reset
op
let vtref_dc = v(VTREF)
alterparam ramp=1
reset

* MODE STEPS WITH IREF
tran 2p 60n
meas tran idd_pp find i(VDD) at=19n
meas tran idd_tp find i(VDD) at=39n
let idd_ma = -idd_tp * 1000 - (6 * ibase * 1000)
let idd_pp_ma = -idd_pp * 1000
meas tran ia_pp find i(VEA1) at=19n
meas tran ia_tp find i(VEA1) at=39n
meas tran ibc_pp find i(VEB1) at=19n
meas tran ibc_tp find i(VEB1) at=39n
meas tran ic_tp find i(VEC2) at=39n
meas tran ibuf_pp find i(VEBUF) at=19n
meas tran ibuf_tp find i(VEBUF) at=39n
meas tran vband_pp_v find v(VBAND) at=19n
meas tran vband_tp_v find v(VBAND) at=39n
meas tran vtref_v find v(VTREF) at=39n
meas tran vtref_ramp_v find v(VTREF) at=10n
meas tran vbias_a find v(BIAS_A) at=39n
meas tran vbias_bc find v(BIAS_BC) at=39n
meas tran vbias_a0 find v(BIAS_A) at=29n
meas tran vbias_bc0 find v(BIAS_BC) at=29n
meas tran vdd_tp find v(VDD) at=39n
meas tran vtail_a_v find v(TAIL_A) at=39n
meas tran vtail_bc_v find v(TAIL_BC) at=39n
meas tran vbufb_v find v(BUFB) at=39n
meas tran vtail_bc_pp find v(TAIL_BC) at=19n
meas tran vtail_a_pp find v(TAIL_A) at=19n

* settling, measured from the MODE mid-edge
let tol_bc = 0.01 * vtail_bc_v
let err_bc = abs(v(TAIL_BC) - vtail_bc_v)
let tol_vb = 0.01 * vdd_tp
let err_vb_up = abs(v(VBAND) - vdd_tp)
let err_vb_down = abs(v(VBAND))
meas tran tbc_up when err_bc=tol_bc cross=last from=tmode_up to=39n
meas tran tbc_down when v(TAIL_BC)=0.05 cross=last from=tmode_down to=60n
meas tran tvb_up when err_vb_up=tol_vb cross=last from=tmode_up to=39n
meas tran tvb_down when err_vb_down=tol_vb cross=last from=tmode_down to=60n
let tedge_up = tmode_up + 25p
let tedge_down = tmode_down + 25p
let tail_bc_settle_up_ns = (tbc_up - tedge_up) * 1e9
let tail_bc_settle_down_ns = (tbc_down - tedge_down) * 1e9
let vband_settle_up_ns = (tvb_up - tedge_up) * 1e9
let vband_settle_down_ns = (tvb_down - tedge_down) * 1e9
wrdata tran_iref.txt v(MODE) v(TAIL_A) v(TAIL_BC) v(BUFB) v(VBAND) v(VTREF) v(BIAS_A) v(BIAS_BC) i(VDD)

echo "RESULTS"
print idd_ma idd_pp_ma
let itail_a_ma_pp = -ia_pp * 1000
let itail_a_ma_tp = -ia_tp * 1000
let itail_bc_ma_pp = -ibc_pp * 1000
let itail_bc_ma_tp = -ibc_tp * 1000
let itail_c_ma_tp = -ic_tp * 1000
let ibuf_ma_pp = -ibuf_pp * 1000
let ibuf_ma_tp = -ibuf_tp * 1000
print itail_a_ma_pp itail_a_ma_tp itail_bc_ma_pp itail_bc_ma_tp itail_c_ma_tp ibuf_ma_pp ibuf_ma_tp
let vbias_a_drop_mv = (vdd_tp - vbias_a) * 1000
let vbias_bc_drop_mv = (vdd_tp - vbias_bc) * 1000
let vbias_a_drop0_mv = (vdd_tp - vbias_a0) * 1000
let vbias_bc_drop0_mv = (vdd_tp - vbias_bc0) * 1000
let vbias_a_load_mv = vbias_a_drop_mv - vbias_a_drop0_mv
let vbias_bc_load_mv = vbias_bc_drop_mv - vbias_bc_drop0_mv
print vbias_a_drop0_mv vbias_bc_drop0_mv vbias_a_drop_mv vbias_bc_drop_mv vbias_a_load_mv vbias_bc_load_mv
let vtref_dc_v = op1.vtref_dc
let vtref_error_mv = (vtref_v - vtref_dc_v) * 1000
let vtref_ramp_error_mv = (vtref_ramp_v - vtref_dc_v) * 1000
print vband_pp_v vband_tp_v vtref_dc_v vtref_v vtref_error_mv vtref_ramp_error_mv vtail_a_v vtail_bc_v vbufb_v vtail_bc_pp vtail_a_pp
print tail_bc_settle_up_ns tail_bc_settle_down_ns vband_settle_up_ns vband_settle_down_ns

* IREF MISSING
alter IREF dc=0
tran 2p 60n
meas tran a0_pp find v(TAIL_A) at=19n
meas tran a0_tp find v(TAIL_A) at=39n
meas tran bc0_tp find v(TAIL_BC) at=39n
meas tran b0_pp find v(BUFB) at=19n
meas tran b0_tp find v(BUFB) at=39n
meas tran ia0 find i(VEA1) at=39n
meas tran ibc0 find i(VEB1) at=39n
meas tran ibuf0 find i(VEBUF) at=39n
meas tran idd0 find i(VDD) at=39n
let noiref_tail_a_pp_mv = a0_pp * 1000
let noiref_tail_a_mv = a0_tp * 1000
let noiref_tail_bc_mv = bc0_tp * 1000
let noiref_bufb_pp_mv = b0_pp * 1000
let noiref_bufb_mv = b0_tp * 1000
let noiref_itail_a_ua = -ia0 * 1e6
let noiref_itail_bc_ua = -ibc0 * 1e6
let noiref_ibuf_ua = -ibuf0 * 1e6
let noiref_idd_ma = -idd0 * 1000 - (6 * ibase * 1000)
print noiref_tail_a_pp_mv noiref_tail_a_mv noiref_tail_bc_mv noiref_bufb_pp_mv noiref_bufb_mv
print noiref_itail_a_ua noiref_itail_bc_ua noiref_ibuf_ua noiref_idd_ma
.endc
.end
