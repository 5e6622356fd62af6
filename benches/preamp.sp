* preamplifier: loop stability, gains, reset settling, supply current and one-shot

.include $ROOT/cells/preamp.sp

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
CSUP vin 0 1n
VAMMETER vin vinp 0
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 1k
CREF vref 0 10p

* VREG steps: rest, -5 mV, +5 mV, then +20 mV for the reset transient
VREGSRC vregsrc 0 pwl(0 {vref} 4u {vref} 4.001u {vref-0.005} 5.5u {vref-0.005} 5.501u {vref+0.005}
+ 7u {vref+0.005} 7.001u {vref+0.02})
RREG vregsrc vreg 1

* digital inputs
* RSTB releases at 2 us. AZ is high for 20 ns at 8 us, shorter than the pulse,
* and for 1 us at 9 us, longer than the pulse.
VRSTB rstbsrc 0 pwl(0 0 2u 0 2.0001u {vdd})
RRSTB rstbsrc rstb 50
VAZ azsrc 0 pwl(0 0 8u 0 8.0001u {vdd} 8.02u {vdd} 8.0201u 0 9u 0 9.0001u {vdd} 10u {vdd} 10.0001u 0)
RAZ azsrc az 50

XDUT vinp 0 vref vreg az rstb vap van sw preamp

* VCO coupling capacitors, 150 fF each to VIN
XLOADP vap vin cap_cmim w=10u l=10u
XLOADN van vin cap_cmim w=10u l=10u
CSW sw 0 20f

* Loop gain. Each state gets its own copy of stage 1 with stage 2 and the VCO
* capacitor on VAP. The loop is broken by a series AC source between the
* summing node X and the inverter gate G, so the bias is the real one and the
* loop gain is -v(X)/v(G). This holds because the gate's impedance is far
* above that of X, which carries Cin. In the amplify state X has no DC path, so
* 1 Gohm from VAP to G holds the inverter at its trip point. It adds under 1 %
* at the crossover. A large L and C gave the same margins but stalled the
* transient with "timestep too small".
RREFR vrefsrc vrefr 1k
CREFR vrefr 0 10p
RREGR vregsrc vregr 1
XLOOPR vin 0 vrefr vregr vin 0 vin 0 xr gr vapr preamp_stage1
XSTAGE2R vin 0 vrefr vapr vanr preamp_stage2
XLOADPR vapr vin cap_cmim w=10u l=10u
XLOADNR vanr vin cap_cmim w=10u l=10u
VBREAKR gr xr dc 0 ac 1

RREFA vrefsrc vrefa 1k
CREFA vrefa 0 10p
RREGA vregsrc vrega 1
XLOOPA vin 0 vrefa vrega 0 vin 0 vin xa ga vapa preamp_stage1
XSTAGE2A vin 0 vrefa vapa vana preamp_stage2
XLOADPA vapa vin cap_cmim w=10u l=10u
XLOADNA vana vin cap_cmim w=10u l=10u
VBREAKA ga xa dc 0 ac 1
RBIASA vapa ga 1g

.control
save v(xr) v(gr) v(xa) v(ga)
ac dec 20 10k 1g

* phase margins
let loopreset = -v(xr)/v(gr)
let loopamp = -v(xa)/v(ga)
let magreset = db(loopreset)
let magamp = db(loopamp)
let phasereset = 180/pi*cph(loopreset)
let phaseamp = 180/pi*cph(loopamp)
let fureset = -1
let fuamp = -1
meas ac fureset when magreset=0 fall=1
meas ac fuamp when magamp=0 fall=1
if fureset > 0
  if fuamp > 0
    meas ac pmreset find phasereset at=fureset
    meas ac pmamp find phaseamp at=fuamp
    let pm_reset_deg = 180 + pmreset
    let pm_amp_deg = 180 + pmamp
    let pm_deg = pm_reset_deg
    if pm_amp_deg < pm_deg
      let pm_deg = pm_amp_deg
    end
    let fu_reset_mhz = fureset/1e6
    let fu_amp_mhz = fuamp/1e6
    let open_loop_db = magreset[0]
    print pm_deg pm_reset_deg pm_amp_deg fu_reset_mhz fu_amp_mhz open_loop_db
  end
end

save v(vap) v(van) v(sw) v(az) v(vin) v(vreg) i(vammeter)
tran 0.5n 10.5u 0 1n
let supply = v(vin)[0]
let half = supply/2

* supply current at rest
let iq = -1
meas tran iq avg i(vammeter) from=3u to=4u
if iq > 0
  let iq_ua = iq*1e6
  print iq_ua
end

* offset and drift of VAP at rest
meas tran vtrip find v(vap) at=1.9u
meas tran vrest1 find v(vap) at=2.5u
meas tran vrest2 find v(vap) at=4u
let rest_offset_mv = (vrest1 - vtrip)*1e3
let drift_mv_us = (vrest2 - vrest1)*1e3/1.5
print vtrip rest_offset_mv drift_mv_us

* VAN at rest, its headroom to ground
meas tran van_rest_v find v(van) at=4u

* closed-loop gains
meas tran vap1 find v(vap) at=5.4u
meas tran van1 find v(van) at=5.4u
meas tran vreg1 find v(vreg) at=5.4u
meas tran vap2 find v(vap) at=6.9u
meas tran van2 find v(van) at=6.9u
meas tran vreg2 find v(vreg) at=6.9u
let gain = (vap1 - vap2)/(vreg2 - vreg1)
let a2 = (van2 - van1)/(vap2 - vap1)
print gain a2

* reset settling, from the tail of the first pulse
* The window ends 2 ns before SW falls, since SWB rises first and kicks VAP.
let settle = abs(v(vap) - vtrip)
let swend = -1
let t1 = -1
let t2 = -1
meas tran swend when v(sw)=half fall=2
let tend = swend - 2n
meas tran t1 when settle=4m fall=last from=8u to=tend
meas tran t2 when settle=0.4m fall=last from=8u to=tend
meas tran endvap find v(vap) at=tend
if t1 > 8u
  if t2 > t1
    let tau_ns = (t2 - t1)/ln(10)*1e9
    let end_error_mv = (endvap - vtrip)*1e3
    print tau_ns end_error_mv
  end
end

* settling to 1 % of the error held before the pulse
meas tran swstart when v(sw)=half rise=1 from=7.9u
meas tran prevap find v(vap) at=7.99u
let band = 0.01*abs(prevap - vtrip)
let t3 = -1
meas tran t3 when settle=band fall=last from=8u to=tend
if t3 > swstart
  let settle_ns = (t3 - swstart)*1e9
  print settle_ns
end

* one-shot width, short and long AZ
let pulse1 = -1
let pulse2 = -1
meas tran pulse1 trig v(az) val=half rise=1 targ v(sw) val=half fall=2
meas tran pulse2 trig v(az) val=half rise=2 targ v(sw) val=half fall=3
if pulse1 > 0
  let sw_ns = pulse1*1e9
  print sw_ns
end
if pulse2 > 0
  let sw_long_ns = pulse2*1e9
  print sw_long_ns
end
.endc
.end
