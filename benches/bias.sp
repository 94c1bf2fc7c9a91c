Bias block bench: supply ramp, MODE steps, open MODE pin and missing IREF, with the core, buffer and varactor loads
.include ../cells/bias.sp
.include sg13g2_bondpad.lib
.include sg13g2_esd.lib

* CORNER
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.20
.temp 27

.param iref=100u
.param iref_cap=1p
.param ramp=1
.param mode_dc=1
.param mode_open=0
.param vtune=0.25
.options method=gear reltol=1e-4

* SUPPLY AND INPUTS
* 1 ns ramp from 0 with IREF rising with it, and 1 pF of pad capacitance on IREF. MODE is high
* from the ramp, falls at 12 ns and rises at 24 ns. ramp=0 holds every source at its final value
* for the operating points.
VS VS 0 pwl(0 {vdd*(1-ramp)} 1n {vdd})
RS VS VDD 0.1
VIDD VDD VDDB 0
IIREF IREF 0 pwl(0 {iref*(1-ramp)} 1n {iref})
RIREF IREF 0 1meg
CIREF IREF 0 {iref_cap}
VM VM 0 pwl(0 {vdd*(1-ramp)*mode_dc} 1n {vdd*(1-ramp+ramp*mode_dc)} 12n {vdd*(1-ramp+ramp*mode_dc)} 12.05n 0 24n 0 24.05n {vdd})
RM VM MODE {1k + mode_open*1e15}

* MODE PAD
* The kit's bondpad model holds no capacitance, so 80 fF of pad to VDD stands in for it.
XPAD MODE bondpad
XESDP VDD MODE 0 diodevdd_2kv
XESDN VDD MODE 0 diodevss_2kv
CPAD MODE VDD 80f
VT VT 0 {vtune}
RT VT VTUNE 50

XBIAS IREF MODE VDDB 0 BIAS_AO BIAS_BCO TAIL_A TAIL_BC HOLDO EA VBAND VT_TP VT_PP BUFB bias

* OUTPUT CURRENTS
VIBA BIAS_AO BIAS_A 0
VIBBC BIAS_BCO BIAS_BC 0
VIH HOLDO HOLD 0

* CORE HALVES
* one HBT of a core with its own emitter, tail device and HOLD resistor
.subckt half TAIL BIAS HOLD VDD VSS
XT D TAIL VSS VSS sg13_lv_nmos w=180u l=0.3u ng=36 as=35.7p ad=34.2p ps=204.3u pd=193.7u
VID E D 0
XCE E VSS cap_cmim w=40u l=40u
XQA VDD B E VSS npn13G2 Nx=1
XQB VDD B E VSS npn13G2 Nx=1
XQC VDD B E VSS npn13G2 Nx=1
XQD VDD B E VSS npn13G2 Nx=1
XQE VDD B E VSS npn13G2 Nx=1
XQF VDD B E VSS npn13G2 Nx=1
XRB BIAS B VSS rppd w=0.5u l=2.9u
XCC B VDD cap_cmim w=20u l=20u
XRH HOLD E VSS rppd w=0.5u l=1.95u
XCWB B VSS cparasitic c=4f
XCWE E VSS cparasitic c=8f
.ends half
XA1 TAIL_A BIAS_A EA VDD 0 half
XA2 TAIL_A BIAS_A EA VDD 0 half
XB1 TAIL_BC BIAS_BC HOLD VDD 0 half
XB2 TAIL_BC BIAS_BC HOLD VDD 0 half
XC1 TAIL_BC BIAS_BC HOLD VDD 0 half
XC2 TAIL_BC BIAS_BC HOLD VDD 0 half

* BUFFER
XBRB VDD BB 0 rppd w=0.5u l=7.7u
XBQ VDD BB BE 0 npn13G2 Nx=4
XBCE BE 0 cap_cmim w=25.6u l=25.6u
VIBUF BE BD 0
XBT BD BUFB 0 0 sg13_lv_nmos w=190u l=0.3u ng=38 as=37.6p ad=36.1p ps=215.1u pd=204.5u

* PORT VARACTORS
* Section feeds and decoupling as in the varactor cell, ports held at VDD. Each section is one
* device of the same total width, because the RF cells make the run about ten times longer.
.subckt ports VBAND VT_TP VT_PP VTUNE VDD VSS
XRSB VBAND SB VSS rppd w=2u l=1.28u
XRST VT_TP ST VSS rppd w=2u l=1.28u
XRSP VT_PP SP VSS rppd w=2u l=1.28u
XCSB SB VSS cap_cmim w=40u l=40u
XCST ST VSS cap_cmim w=50u l=50u
XCSP SP VSS cap_cmim w=40u l=40u
XCBB VDD GB cap_cmim w=21.6u l=21.6u
XRGB GB VSS VSS rppd w=1u l=1.6u
XB SB GB SB VDD sg13_lv_pmos w=32u l=0.25u ng=32 as=7.28p ad=6.08p ps=54.56u pd=44.16u
XCBT VDD G cap_cmim w=34.6u l=34.6u
XRGT VTUNE G VSS rppd w=1u l=1.6u
XT ST G ST VDD sg13_lv_pmos w=64u l=0.25u ng=64 as=14.56p ad=12.16p ps=109.12u pd=88.32u
XP SP G SP VDD sg13_lv_pmos w=56u l=0.25u ng=56 as=12.74p ad=10.64p ps=95.48u pd=77.28u
.ends ports
XV1 VBAND VT_TP VT_PP VTUNE VDD 0 ports
XV2 VBAND VT_TP VT_PP VTUNE VDD 0 ports
XV3 VBAND VT_TP VT_PP VTUNE VDD 0 ports

* TUNING CELL PROBES
* one tuning cell on each level, gate on VTUNE, for the threshold the level must track
XPVT VT_TP VTUNE VT_TP VDD sg13_lv_pmos w=4u l=0.25u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XPVP VT_PP VTUNE VT_PP VDD sg13_lv_pmos w=4u l=0.25u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* WIRE LOADS
XW1 TAIL_A 0 cparasitic c=8f
XW2 TAIL_BC 0 cparasitic c=15f
XW3 BUFB 0 cparasitic c=10f
XW4 BIAS_A 0 cparasitic c=8f
XW5 BIAS_BC 0 cparasitic c=15f
XW6 HOLD 0 cparasitic c=15f
XW11 EA 0 cparasitic c=5f
XW7 VBAND 0 cparasitic c=15f
XW8 VT_TP 0 cparasitic c=15f
XW9 VT_PP 0 cparasitic c=15f
XW10 IREF 0 cparasitic c=15f

.control
set num_threads=1
option numdgt=5
set wr_singlescale
set wr_vecnames
set outs = ( tail_a tail_bc bufb bias_a bias_bc hold vband vt_tp vt_pp )
set items = ( a1 a2 b1 b2 c1 c2 )
set u = _
set ns = _ns
set vv = _v
set ma = _ma
set ua = _ua
set mv = _mv
set vid = .vid

* RAMP INTO TRIPLE-PUSH, STEP DOWN, STEP UP
tran 5p 36n
wrdata steps.txt v(mode) v(tail_a) v(tail_bc) v(bufb) v(bias_a) v(bias_bc) v(hold) v(vband) v(vt_tp) v(vt_pp) i(vidd)

* settling: last entry into the band of the value 0.1 ns before the next event, 5% of that value,
* or 5% of VDD for a level that ends at VSS
set events = ( ramp down up )
set starts = ( 0 12n 24n )
let k = 1
while k le 3
  set event = $events[$&k]
  let t0 = $starts[$&k]
  let t1 = t0 + 11.9n
  foreach node $outs
    set name = $node$u$event$ns
    let fin = -999
    meas tran fin find v($node) at=$&t1
    let vs = -999
    meas tran vs find v(vdd) at=$&t1
    let tol = 0.05 * abs(fin)
    if abs(fin) lt 0.05 * vs
      let tol = 0.05 * vs
    end
    let err = abs(v($node) - fin) - tol
    let tx = -1
    meas tran tx when err=0 cross=last from=$&t0 to=$&t1
    let e0 = -999
    meas tran e0 find err at=$&t0
    if fin eq -999 or vs eq -999 or e0 eq -999
      echo $name = FAILED
    else
      if tx ge 0
        let x = (tx - t0) * 1e9
        echo $name = $&x
      else
        if e0 lt 0
          echo $name = 0
        else
          echo $name = FAILED
        end
      end
    end
  end
  let k = k + 1
end

* LEVELS AND CURRENTS
* triple-push read at 11.9 ns, push-push at 23.9 ns
set modes = ( tp pp )
set reads = ( 11.9n 23.9n )
let k = 1
while k le 2
  set mode = $modes[$&k]
  let tr = $reads[$&k]
  foreach node $outs
    set name = $node$u$mode$vv
    let x = -999
    meas tran x find v($node) at=$&tr
    if x eq -999
      echo $name = FAILED
    else
      echo $name = $&x
    end
  end
  foreach item $items
    set name = itail$u$item$u$mode$ma
    let x = -999
    meas tran x find i(v.x$item$vid) at=$&tr
    if x eq -999
      echo $name = FAILED
    else
      let y = x * 1e3
      echo $name = $&y
    end
  end
  let x = -999
  meas tran x find v(xa1.e) at=$&tr
  set name = vemit_a$u$mode$vv
  if x eq -999
    echo $name = FAILED
  else
    echo $name = $&x
  end
  let x = -999
  meas tran x find v(xb1.e) at=$&tr
  set name = vemit_b$u$mode$vv
  if x eq -999
    echo $name = FAILED
  else
    echo $name = $&x
  end
  let ibuf = -999
  let idd = -999
  let ih = -999
  let iba = -999
  let ibbc = -999
  meas tran ibuf find i(vibuf) at=$&tr
  meas tran idd find i(vidd) at=$&tr
  meas tran ih find i(vih) at=$&tr
  meas tran iba find i(viba) at=$&tr
  meas tran ibbc find i(vibbc) at=$&tr
  set name = ibuf$u$mode$ma
  if ibuf eq -999
    echo $name = FAILED
  else
    let y = ibuf * 1e3
    echo $name = $&y
  end
  if idd eq -999 or ih eq -999 or iba eq -999 or ibbc eq -999
    echo idd$u$mode$ma = FAILED
    echo ihold$u$mode$ma = FAILED
    echo ibase$u$mode$ua = FAILED
    echo iblock$u$mode$ma = FAILED
  else
    let y = idd * 1e3
    echo idd$u$mode$ma = $&y
    let y = ih * 1e3
    echo ihold$u$mode$ma = $&y
    let y = (iba + ibbc) * 1e6
    echo ibase$u$mode$ua = $&y
    let y = (idd - ih - iba - ibbc) * 1e3
    echo iblock$u$mode$ma = $&y
  end
  let k = k + 1
end

* OPEN MODE PIN, RAMP INTO PUSH-PUSH
alterparam mode_open=1
reset
tran 5p 12n
wrdata open.txt v(mode) v(tail_a) v(tail_bc) v(bufb) v(bias_a) v(bias_bc) v(hold) v(vband) v(vt_tp) v(vt_pp) i(vidd)
set ev = open
let t0 = 0
let t1 = 11.9n
foreach node $outs
  set name = $node$u$ev$ns
  let fin = -999
  meas tran fin find v($node) at=$&t1
  let vs = -999
  meas tran vs find v(vdd) at=$&t1
  let tol = 0.05 * abs(fin)
  if abs(fin) lt 0.05 * vs
    let tol = 0.05 * vs
  end
  let err = abs(v($node) - fin) - tol
  let tx = -1
  meas tran tx when err=0 cross=last from=$&t0 to=$&t1
  let e0 = -999
  meas tran e0 find err at=$&t0
  if fin eq -999 or vs eq -999 or e0 eq -999
    echo $name = FAILED
  else
    if tx ge 0
      let x = (tx - t0) * 1e9
      echo $name = $&x
    else
      if e0 lt 0
        echo $name = 0
      else
        echo $name = FAILED
      end
    end
    set name = $node$u$ev$vv
    echo $name = $&fin
  end
end
let x = -999
meas tran x find v(mode) at=11.9n
if x eq -999
  echo mode_open_v = FAILED
else
  echo mode_open_v = $&x
end
alterparam mode_open=0

* IREF MISSING
* triple-push read at 11.9 ns, push-push at 23.9 ns
alterparam iref=0
reset
tran 5p 24n
let k = 1
while k le 2
  set mode = $modes[$&k]
  let tr = $reads[$&k]
  foreach node tail_a tail_bc bufb
    set name = noiref$u$node$u$mode$mv
    let x = -999
    meas tran x find v($node) at=$&tr
    if x eq -999
      echo $name = FAILED
    else
      let y = x * 1e3
      echo $name = $&y
    end
  end
  foreach item $items
    set name = noiref$u$item$u$mode$ua
    let x = -999
    meas tran x find i(v.x$item$vid) at=$&tr
    if x eq -999
      echo $name = FAILED
    else
      let y = x * 1e6
      echo $name = $&y
    end
  end
  let x = -999
  meas tran x find i(vibuf) at=$&tr
  set name = noiref_buf$u$mode$ua
  if x eq -999
    echo $name = FAILED
  else
    let y = x * 1e6
    echo $name = $&y
  end
  let k = k + 1
end
alterparam iref=100u

* TUNING LEVELS AGAINST THE CELL THRESHOLD
* operating points in each mode; the offset is the level less the |Vth| of a tuning cell on it
alterparam ramp=0
alterparam mode_dc=1
reset
op
let iref_v = v(iref)
echo iref_v = $&iref_v
let lt_v = v(vt_tp)
let vth_tp_v = abs(@n.xpvt.nsg13_lv_pmos[vth])
let offset_tp_v = lt_v - vth_tp_v
echo lt_v = $&lt_v
echo vth_tp_v = $&vth_tp_v
echo offset_tp_eff_v = $&offset_tp_v
foreach item $items
  let vm = v(x{$item}.d) - @n.x{$item}.xt.nsg13_lv_nmos[vdss]
  let id = @n.x{$item}.xt.nsg13_lv_nmos[ids] * 1e3
  echo margin_{$item}_tp_v = $&vm
  echo id_{$item}_tp_ma = $&id
end
alterparam mode_dc=0
reset
op
let lp_v = v(vt_pp)
let vth_pp_v = abs(@n.xpvp.nsg13_lv_pmos[vth])
let offset_pp_v = lp_v - vth_pp_v
echo lp_v = $&lp_v
echo vth_pp_v = $&vth_pp_v
echo offset_pp_eff_v = $&offset_pp_v
foreach item a1 a2
  let vm = v(x{$item}.d) - @n.x{$item}.xt.nsg13_lv_nmos[vdss]
  let id = @n.x{$item}.xt.nsg13_lv_nmos[ids] * 1e3
  echo margin_{$item}_pp_v = $&vm
  echo id_{$item}_pp_ma = $&id
end
.endc
.end
