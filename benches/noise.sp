noise: output noise floor of the multiplexer and buffer path (estimate)

* ---------------------------------------------------------------------------
* noise.sp            noise floor estimate of the output path
* ---------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the floor is an estimate. Each
* stage is held at its switching threshold for .op and .noise, and its noise
* is turned into timing noise over the slew of a real edge of the same path.

.param fin=1.6e9
.csparam fout={fin/4.5}
.csparam supply={vdd}

* KLU breaks .noise
.options sparse

.include spice/mux8.spice
.include spice/outbuf.spice

vdd vdd 0 {vdd}

* retimer clock input
.subckt clock_load A VDD VSS
xp y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_load

* phase driver, multiplexer and buffer, as in the core
.subckt path QB Q CK CKB D DB X OUT VDD VSS
xlatch D DB CK CKB Q QB P0 P4 VDD VSS latch
xtap4  P0 Q4 VDD VSS tap
xtap0  P4 Q0 VDD VSS tap
xload4 Q4 VDD VSS clock_load
xload0 Q0 VDD VSS clock_load
* other phases at their levels while P0 rises
xmux8  P0 VSS VSS VSS P4 VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS
+      VSS VDD VDD VDD VDD VDD VDD VDD X VDD VSS mux8
xoutbuf X OUT OUTT VDD VSS outbuf
cwp0  P0   VSS 5f
cwp4  P4   VSS 5f
cwx   X    VSS 5f
cout  OUT  VSS 50f
coutt OUTT VSS 40f
.ends path

* ---------------------------------------------------------------------------
* Edge for the slews
* ---------------------------------------------------------------------------

* The latch flips on a clock edge shaped like the inbuf drivers' (about 50 ps).
vck  ck  0 pwl(0 {vdd} 1.0n {vdd} 1.06n 0 2.0n 0 2.06n {vdd})
vckb ckb 0 pwl(0 0 1.0n 0 1.06n {vdd} 2.0n {vdd} 2.06n 0)
vd  d  0 pwl(0 0 1.3n 0 1.36n {vdd})
vdb db 0 pwl(0 {vdd} 1.3n {vdd} 1.36n 0)
xedge qe q ck ckb d db xe oute vdd 0 path

* ---------------------------------------------------------------------------
* Stages at threshold
* ---------------------------------------------------------------------------

* phase driver and pass gate onto X, its input held at threshold, both tails off
vqb1 qb1 0 dc 0.9 ac 1
vq1  q1  0 dc 0
xstage1 qb1 q1 0 vdd 0 0 x1 out1 vdd 0 path

* first buffer inverter onto its inner node
vx2 x2 0 dc 0.9 ac 1
xbuf2 x2 out2 outt2 vdd 0 outbuf
cout2  out2  0 50f
coutt2 outt2 0 40f

* last buffer inverter onto OUT
vx3 x3 0 dc 0.9 ac 1
xbuf3 x3 out3 outt3 vdd 0 outbuf
cout3  out3  0 50f
coutt3 outt3 0 40f

.control
let half = supply/2
set half = "$&half"

* thresholds, coarse then fine
dc vqb1 0.4 1.4 2m
meas dc trip1 when v(xstage1.p0)=v(qb1)
let low1 = trip1 - 4m
let high1 = trip1 + 4m
set range1 = "$&low1 $&high1"
dc vx2 0.4 1.4 2m
meas dc trip2 when v(xbuf2.xoutput.mid)=v(x2)
let low2 = trip2 - 4m
let high2 = trip2 + 4m
let low3 = trip2 - 20m
let high3 = trip2 + 20m
set range2 = "$&low2 $&high2"
set range3 = "$&low3 $&high3"
dc vx3 $range3 0.1m
meas dc trip3 when v(xbuf3.xoutput.mid)=v(out3)
let low3 = trip3 - 0.4m
let high3 = trip3 + 0.4m
set range3 = "$&low3 $&high3"

dc vqb1 $range1 20u
meas dc trip1 when v(xstage1.p0)=v(qb1)
set trip1 = "$&trip1"
dc vx2 $range2 20u
meas dc trip2 when v(xbuf2.xoutput.mid)=v(x2)
set trip2 = "$&trip2"
dc vx3 $range3 2u
meas dc trip3 when v(xbuf3.xoutput.mid)=v(out3)
set trip3 = "$&trip3"

* bias at threshold
alter vqb1 dc = $trip1
alter vx2 dc = $trip2
alter vx3 dc = $trip3
op
let bias_error = abs(v(x1) - v(qb1)) + abs(v(xbuf2.xoutput.mid) - v(x2)) + abs(v(out3) - v(xbuf3.xoutput.mid))
let mid_level = v(out3)
set mid_level = "$&mid_level"
set bias_error = "$&bias_error"
echo "thresholds: phase driver $trip1 V, X $trip2 V, buffer node $mid_level V"

* slews where the next stage switches
tran 0.5p 2.6n 0 0.5p
let rate_x = deriv(v(xe))
let rate_mid = -deriv(v(xedge.xoutbuf.xoutput.mid))
let rate_out = deriv(v(oute))
meas tran slope_x find rate_x when v(xe)=$trip2 rise=1 from=2n
meas tran slope_mid find rate_mid when v(xedge.xoutbuf.xoutput.mid)=$mid_level fall=1 from=2n
meas tran slope_out find rate_out when v(oute)=$half rise=1 from=2n
set slope1 = "$&slope_x"
set slope2 = "$&slope_mid"
set slope3 = "$&slope_out"
echo "slews: X $slope1, buffer node $slope2, OUT $slope3 V/s"

* stage noise at threshold, 1 MHz to 100 GHz
foreach stage 1 2 3
  if $stage = 1
    noise v(x1) vqb1 dec 20 1e6 1e11 1
    set nfets = ( xstage1.xlatch.xmnph xstage1.xmux8.xpass0.xmn )
    set pfets = ( xstage1.xlatch.xmpph xstage1.xmux8.xpass0.xmp )
  end
  if $stage = 2
    noise v(xbuf2.xoutput.mid) vx2 dec 20 1e6 1e11 1
    set nfets = ( xbuf2.xoutput.xmn1 xbuf2.xoutput.xmn2 )
    set pfets = ( xbuf2.xoutput.xmp1 xbuf2.xoutput.xmp2 )
  end

  * The OUT node also carries the first inverter's noise times the gain of
  * the second, which stage 2 already counts, so only the last inverter is kept.
  if $stage = 3
    noise v(out3) vx3 dec 20 1e6 1e11 1
    set nfets = ( xbuf3.xoutput.xmn2 )
    set pfets = ( xbuf3.xoutput.xmp2 )
  end

  * spot density at 10 MHz (point 20 of the sweep)
  setplot previous
  let spot = 0
  foreach dev $nfets
    let spot = spot + onoise.m.{$dev}.msky130_fd_pr__nfet_01v8[20]^2
  end
  foreach dev $pfets
    let spot = spot + onoise.m.{$dev}.msky130_fd_pr__pfet_01v8[20]^2
  end
  let spot_at = frequency[20]
  set spot$stage = "$&spot"
  set spot_at = "$&spot_at"

  * white part, the total less each device's flicker part
  setplot next
  let white = 0
  foreach dev $nfets
    let white = white + onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8^2 - onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8.1overf^2
  end
  foreach dev $pfets
    let white = white + onoise_total.m.{$dev}.msky130_fd_pr__pfet_01v8^2 - onoise_total.m.{$dev}.msky130_fd_pr__pfet_01v8.1overf^2
  end
  set white$stage = "$&white"
end

* timing noise, one edge per output period
let slope = vector(3)
let slope[0] = $slope1
let slope[1] = $slope2
let slope[2] = $slope3
let white = vector(3)
let white[0] = $white1
let white[1] = $white2
let white[2] = $white3
let spot = vector(3)
let spot[0] = $spot1
let spot[1] = $spot2
let spot[2] = $spot3
let fo = $&fout
let white_part = (2*pi*fo)^2*white/slope^2/fo
let spot_part = (2*pi*fo)^2*spot/slope^2
let stage_white = 10*log10(white_part)
let stage_spot = 10*log10(spot_part)
echo "white part by stage: $&stage_white dBc/Hz"
echo "spot part by stage: $&stage_spot dBc/Hz"
let floor = 3*mean(white_part) + 3*mean(spot_part)
let floor_dbc_hz = 10*log10(floor)
let jitter_fs = sqrt(3*mean(white/slope^2))*1e15

* A wrong bias, a missing edge or a shifted spot point gives no figure.
let valid = 1
if $bias_error > 1e-3
  let valid = 0
end
if vecmin(slope) <= 0
  let valid = 0
end
if abs($spot_at - 1e7) > 1
  let valid = 0
end
if valid = 1
  echo "jitter_fs = $&jitter_fs"
  echo "floor_dbc_hz = $&floor_dbc_hz"
else
  echo "no floor: bias error $bias_error V, slews $slope1 $slope2 $slope3, spot point $spot_at Hz"
end
.endc
.end
