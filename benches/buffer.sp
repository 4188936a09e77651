* Tolvan buffer testbench

* ==============================================================================
* buffer.sp   Reference buffer offset, headroom and loop margin
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include ../spice/tolvan_buffer.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option gmin=1e-15

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vin_dc = 1.2
.param vin_loop = 1.37

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd     vdd     0     {vdd}
Vddl    vddl    0     {vdd}
Iref    vddb    vbn   10u
Vddb    vddb    0     {vdd}
Xref    vbn     vbn   0     0     sky130_fd_pr__nfet_01v8  W=4  L=2  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* DUT, closed loop
* ------------------------------------------------------------------------------
* input through a DAC-like source resistance
Vin     vsrc    0     {vin_dc}
Rsrc    vsrc    inp   10k
Xbuf    inp     out   vbn   vdd   0     tolvan_buffer
Cout    out     0     1p

* ------------------------------------------------------------------------------
* DUT, loop broken at the inverting input
* ------------------------------------------------------------------------------
* Tian's probe: Vprb in series from the output to the inverting gate, Iprb
* into the gate side. Iload > 0 draws current out of the buffer.
Vinl    vsrcl   0     {vin_loop}
Rsrcl   vsrcl   inpl  10k
Xamp    inpl    fb    outl  vbn   vddl  0     tolvan_buffer_amp
Vprb    fb      outl  dc 0  ac 1
Iprb    0       fb    dc 0  ac 0
Cload   outl    0     1p
Iload   outl    0     dc 0

.save v(vdd) v(out) v(inp) v(outl) v(fb) i(vdd) i(vprb)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1

* offset, supply current and headroom
op
let offset_1v20 = 1000*(v(out) - v(inp))
let idd = -1e6*i(vdd)
echo "offset_1v20_mv = $&offset_1v20"
set offset_low = "$&offset_1v20"
echo "idd_ua = $&idd"

alter vin dc=1.52
op
let offset_1v52 = 1000*(v(out) - v(inp))
let vout_1v52 = v(out)
echo "offset_1v52_mv = $&offset_1v52"
echo "vout_1v52_v = $&vout_1v52"
let offset_max = abs($offset_low)
if abs(offset_1v52) > offset_max
  let offset_max = abs(offset_1v52)
end
echo "offset_mv = $&offset_max"

alter vin dc=1.0
op
let offset_1v00 = 1000*(v(out) - v(inp))
echo "offset_1v00_mv = $&offset_1v00"

let vtop = v(vdd) - 0.1
alter vin dc=$&vtop
op
let top_error = 1000*(v(out) - v(inp))
echo "top_error_mv = $&top_error"

* loop gain over load capacitance and DC load current
set pm_min = 1000
set ugf_min = 1e12
foreach cl 1e-12 5e-12
  foreach il 0 25e-6 -25e-6
    alter cload $cl
    alter iload dc=$il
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
.endc

.end
