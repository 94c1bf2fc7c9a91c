Port admittance of the tri_core and its parts in each mode's port pattern
.include cells/core.sp
.include cells/varactor.sp
.include cells/bias.sp
.include cells/tri_core.sp

.param vdd=1.2
.param mode=1 vtune=0.25 amp2=1 phase2=-120 amp3=1 phase3=120

* INPUTS OF ONE BIAS BLOCK
* every group below gets its own bias block, so no AC current passes between groups
* A group without core A gets a core A with its collectors on VDD, because the tail loop reads
* the core A emitter level at EA.
.subckt feed IREF MODE VDD
VM MODEIN 0 {mode*vdd}
RM MODEIN MODE 1k
II IREF 0 100u
RI IREF 0 1meg
.ends feed

* SUPPLY AND TUNING
VDD vdd 0 {vdd}
VT vt 0 {vtune}
RT vt vtune 50

* WHOLE TRI_CORE
V1 p1 vdd dc 0 ac 1
V2 p2 vdd dc 0 ac {amp2} {phase2}
V3 p3 vdd dc 0 ac {amp3} {phase3}
XFT irefw modew vdd feed
XT p1 p2 p3 vtune modew irefw bufbw vdd 0 tri_core

* CORES ALONE
VC1 c1 vdd dc 0 ac 1
VC2 c2 vdd dc 0 ac {amp2} {phase2}
VC3 c3 vdd dc 0 ac {amp3} {phase3}
XFC irefc modec vdd feed
XBC irefc modec vdd 0 biasac biasbcc tailac tailbcc holdc eac vbandc vttpc vtppc bufbc bias
XCA c1 c2 biasac tailac eac 0 core
XCB c2 c3 biasbcc tailbcc holdc 0 core
XCC c3 c1 biasbcc tailbcc holdc 0 core

* CORE A ALONE AND CORES B AND C ALONE
VA1 a1 vdd dc 0 ac 1
VA2 a2 vdd dc 0 ac {amp2} {phase2}
XFA irefa modea vdd feed
XBA irefa modea vdd 0 biasaa biasbca tailaa tailbca holda eaa vbanda vttpa vtppa bufba bias
XAA a1 a2 biasaa tailaa eaa 0 core
VO1 o1 vdd dc 0 ac 1
VO2 o2 vdd dc 0 ac {amp2} {phase2}
VO3 o3 vdd dc 0 ac {amp3} {phase3}
XFO irefo modeo vdd feed
XBO irefo modeo vdd 0 biasao biasbco tailao tailbco holdo eao vbando vttpo vtppo bufbo bias
XOB o2 o3 biasbco tailbco holdo 0 core
XOC o3 o1 biasbco tailbco holdo 0 core
XOA vdd vdd biasao tailao eao 0 core

* VARACTORS ALONE
VV1 w1 vdd dc 0 ac 1
XFV irefv modev vdd feed
XBV irefv modev vdd 0 biasav biasbcv tailav tailbcv holdv eav vbandv vttpv vtppv bufbv bias
XVA vdd vdd biasav tailav eav 0 core
XV1 w1 vtune vbandv vttpv vtppv vdd 0 varactor

* VARACTOR SECTIONS ALONE
* gates driven at their own level, source-drain on the bias block's level held by a large bench capacitor
VSB gb 0 dc 0 ac 1
VST gt 0 dc {vtune} ac 1
VSP gp 0 dc {vtune} ac 1
XSB sbv gb vdd varactor_band
XST stv gt vdd varactor_tp
XSP spv gp vdd varactor_pp
RSB vbandv sbv 1k
RST vttpv stv 1k
RSP vtppv spv 1k
CSB sbv 0 100p
CST stv 0 100p
CSP spv 0 100p

.control
set num_threads=1
option numdgt=6

* frequencies near each mode's fundamental, tunings in mV
foreach mode 1 0
  if $mode eq 1
    alterparam amp3=1
    alterparam phase2=-120
    let freq = 32e9
    let turn = -120
    set name = tp
  else
    alterparam amp3=0
    alterparam phase2=180
    let freq = 40e9
    let turn = 180
    set name = pp
  end
  let freq2 = freq * 1.001
  alterparam mode=$mode
  foreach tune 0 250 500
    alterparam vtune={$tune}m
    reset
    ac lin 2 $&freq $&freq2
    let w = 2 * pi * freq
    let y1 = -i(v1)
    let y2 = -i(v2) / exp(j(pi * turn / 180))
    let yc = -i(vc1)
    let ya = -i(va1)
    let yo = -i(vo1)
    let yv = -i(vv1)
    let yb = -i(vsb)
    let yt = -i(vst)
    let yp = -i(vsp)
    let c_whole = imag(y1) / w * 1e15
    let g_whole = real(y1) * 1e3
    let c_whole_p2 = imag(y2) / w * 1e15
    let g_whole_p2 = real(y2) * 1e3
    let c_cores = imag(yc) / w * 1e15
    let g_cores = real(yc) * 1e3
    let c_core_a = imag(ya) / w * 1e15
    let g_core_a = real(ya) * 1e3
    let c_cores_bc = imag(yo) / w * 1e15
    let g_cores_bc = real(yo) * 1e3
    let c_varactor = imag(yv) / w * 1e15
    let g_varactor = real(yv) * 1e3
    let c_wiring = c_whole - c_cores - c_varactor
    let c_band = imag(yb) / w * 1e15
    let q_band = imag(yb) / real(yb)
    let c_tune_tp = imag(yt) / w * 1e15
    let q_tune_tp = imag(yt) / real(yt)
    let c_tune_pp = imag(yp) / w * 1e15
    let q_tune_pp = imag(yp) / real(yp)
    echo {$name}_v{$tune}_c_whole = $&c_whole
    echo {$name}_v{$tune}_g_whole = $&g_whole
    echo {$name}_v{$tune}_c_whole_p2 = $&c_whole_p2
    echo {$name}_v{$tune}_g_whole_p2 = $&g_whole_p2
    echo {$name}_v{$tune}_c_cores = $&c_cores
    echo {$name}_v{$tune}_g_cores = $&g_cores
    echo {$name}_v{$tune}_c_core_a = $&c_core_a
    echo {$name}_v{$tune}_g_core_a = $&g_core_a
    echo {$name}_v{$tune}_c_cores_bc = $&c_cores_bc
    echo {$name}_v{$tune}_g_cores_bc = $&g_cores_bc
    echo {$name}_v{$tune}_c_varactor = $&c_varactor
    echo {$name}_v{$tune}_g_varactor = $&g_varactor
    echo {$name}_v{$tune}_c_wiring = $&c_wiring
    echo {$name}_v{$tune}_c_band = $&c_band
    echo {$name}_v{$tune}_q_band = $&q_band
    echo {$name}_v{$tune}_c_tune_tp = $&c_tune_tp
    echo {$name}_v{$tune}_q_tune_tp = $&q_tune_tp
    echo {$name}_v{$tune}_c_tune_pp = $&c_tune_pp
    echo {$name}_v{$tune}_q_tune_pp = $&q_tune_pp
    destroy all
  end
end
.endc
.end
