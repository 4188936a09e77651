* Tolvan vcm testbench

* ==============================================================================
* vcm.sp   Signal ground level, impedance and loop margin
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include ../spice/tolvan_vcm.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option gmin=1e-15

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vref_loop = {vdd*4/13}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd     vdd     0     {vdd}
Vddl    vddl    0     {vdd}
Vddb    vddb    0     {vdd}
Irefn   vddb    vbn   10u
Xrefn   vbn     vbn   0     0     sky130_fd_pr__nfet_01v8  W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
Irefp   vbp     0     10u
Xrefp   vbp     vbp   vddb  vddb  sky130_fd_pr__pfet_01v8  W=8  L=2  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* DUT, closed loop
* ------------------------------------------------------------------------------
* Iload > 0 draws current out of VCM. Iac carries the AC test current and
* the 1 MHz load current of the ripple run.
Xvcm    vcm     vbn   vbp   vdd   0     tolvan_vcm
Cload   vcm     0     10p
Iload   vcm     0     dc 0
Iac     vcm     0     dc 0  ac 0  sin(0 0 1meg)

* ------------------------------------------------------------------------------
* DUT, loop broken at the inverting input
* ------------------------------------------------------------------------------
Vrefl   refl    0     {vref_loop}
Rrefl   refl    inpl  100k
Xamp    inpl    fb    outl  vbn   vbp   vddl  0     tolvan_vcm_amp
Vprb    fb      outl  dc 0  ac 1
Iprb    0       fb    dc 0  ac 0
Cloadl  outl    0     10p
Iloadl  outl    0     dc 0

.save v(vcm) v(vdd) v(fb) v(outl) i(vdd) i(vprb)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1

* level and supply current
op
let vcm_v = v(vcm)
let vcm_ratio = v(vcm)/v(vdd)
let vcm_error = 1000*(v(vcm) - v(vdd)*4/13)
let idd = -1e6*i(vdd)
echo "vcm_v = $&vcm_v"
echo "vcm_ratio = $&vcm_ratio"
echo "vcm_error_mv = $&vcm_error"
echo "idd_ua = $&idd"
set vcm_idle = "$&vcm_v"

* load regulation
alter iload dc=200e-6
op
let dvcm_source = 1000*(v(vcm) - $vcm_idle)
echo "dvcm_source_mv = $&dvcm_source"
alter iload dc=-200e-6
op
let dvcm_sink = 1000*(v(vcm) - $vcm_idle)
echo "dvcm_sink_mv = $&dvcm_sink"
alter iload dc=0

* output impedance
alter iac acmag=1
ac dec 20 10k 10meg
let zout = abs(v(vcm))
meas ac zout_1mhz find zout at=1meg
echo "zout_1mhz_ohm = $&zout_1mhz"
alter iac acmag=0

* loop gain over load capacitance and DC load current
set pm_min = 1000
set ugf_min = 1e12
foreach cl 1e-15 10e-12
  foreach il 0 100e-6 -100e-6
    alter cloadl $cl
    alter iloadl dc=$il
    alter vprb acmag=1
    alter iprb acmag=0
    ac dec 40 1k 1g
    let tb = -i(vprb)
    let td = v(fb)
    set vplot = $curplot
    alter vprb acmag=0
    alter iprb acmag=1
    ac dec 40 1k 1g
    let ta = -i(vprb)
    let tc = v(fb)
    let tb = {$vplot}.tb
    let td = {$vplot}.td
    let loop = (2*(ta*td - tb*tc) - ta + td)/(2*(tb*tc - ta*td) + ta - td + 1)
    let loop_db = db(loop)
    let loop_ph = 180*cph(loop)/pi
    * A loop that never crosses 0 dB reports a margin of -180 degrees.
    let ugf = 0
    let ph_ugf = -360
    meas ac ugf when loop_db=0
    meas ac ph_ugf find loop_ph at=ugf
    let pm = 180 + ph_ugf
    let ugf_mhz = ugf/1e6
    echo "case cl=$cl il=$il pm=$&pm ugf=$&ugf_mhz"
    if pm < $pm_min
      set pm_min = "$&pm"
    end
    if ugf_mhz < $ugf_min
      set ugf_min = "$&ugf_mhz"
    end
    destroy $vplot
  end
end
echo "pm_min_deg = $pm_min"
echo "ugf_mhz = $ugf_min"

* ripple under a 1 MHz, 200 uA peak load current
alter @iac[sin] = [ 0 200e-6 1meg ]
tran 2n 6u 0 2n
meas tran vmax max v(vcm) from=3u to=6u
meas tran vmin min v(vcm) from=3u to=6u
let ripple = 1000*(vmax - vmin)
echo "vcm_ripple_mvpp = $&ripple"
.endc

.end
