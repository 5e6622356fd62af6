* VCO law through the preamplifier: CLK rate at 0, +-10, +-50 mV and a large error

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
CSUP vin 0 1n
VAMMETER vin vinvco 0
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 1k
CREF vref 0 10p

* error windows
* Each window starts from zero error with a fresh auto-zero, so the stored
* levels never carry the large swings of the window before.
*   rest 3.5-7.5 us, +10 mV 7.8-9.6, -10 mV 10.3-12.1, +50 mV 12.8-13.3,
*   -50 mV 14.0-14.5, +300 mV 15.2-15.5, -300 mV 16.2-16.5
VREGSRC vregsrc 0 pwl(0 {vref} 7.6u {vref} 7.61u {vref+0.01} 9.6u {vref+0.01} 9.61u {vref}
+ 10.1u {vref} 10.11u {vref-0.01} 12.1u {vref-0.01} 12.11u {vref}
+ 12.6u {vref} 12.61u {vref+0.05} 13.3u {vref+0.05} 13.31u {vref}
+ 13.8u {vref} 13.81u {vref-0.05} 14.5u {vref-0.05} 14.51u {vref}
+ 15.0u {vref} 15.01u {vref+0.3} 15.5u {vref+0.3} 15.51u {vref}
+ 16.0u {vref} 16.01u {vref-0.3} 16.5u {vref-0.3})
RREG vregsrc vreg 1

* digital inputs
VRSTB rstbsrc 0 pwl(0 0 3u 0 3.0001u {vdd})
RRSTB rstbsrc rstb 50
VAZ azsrc 0 pwl(0 0 9.7u 0 9.7001u {vdd} 9.75u {vdd} 9.7501u 0
+ 12.2u 0 12.2001u {vdd} 12.25u {vdd} 12.2501u 0
+ 13.4u 0 13.4001u {vdd} 13.45u {vdd} 13.4501u 0
+ 14.6u 0 14.6001u {vdd} 14.65u {vdd} 14.6501u 0
+ 15.6u 0 15.6001u {vdd} 15.65u {vdd} 15.6501u 0)
RAZ azsrc az 50
VLOW low 0 0
RPARKP low parkp 50
RPARKN low parkn 50
RCLKEXT low clkext 50
RCLKSEL low clksel 50

* the two blocks as in the loop
XPREAMP vin 0 vref vreg az rstb vap van sw preamp
XVCO vinvco 0 vap van sw parkp parkn clkext clksel clk vco

* comparator clock input, controller input and wire
CCLK clk 0 30f

.control
* The maximum step is 0.1 ns. From 0.2 ns up, the transient stops with
* "timestep too small" at a firing of the VCO.
save v(clk) v(vin) i(vammeter)
tran 0.1n 16.5u 0 0.1n
let half = v(vin)[0]/2

* rest: three periods and the supply current over them
let t_rest1 = -1
let t_rest4 = -1
meas tran t_rest1 when v(clk)=half rise=1 from=3.5u
meas tran t_rest4 when v(clk)=half rise=4 from=3.5u
if t_rest1 > 0 and t_rest4 > t_rest1 and t_rest4 < 7.5u
  let f0_mhz = 3/(t_rest4 - t_rest1)/1e6
  echo "f0_mhz = $&f0_mhz"
  let iq = -1
  meas tran iq avg i(vammeter) from=$&t_rest1 to=$&t_rest4
  if iq > 0
    let iq_ua = iq*1e6
    echo "iq_ua = $&iq_ua"
  end
end

* small errors
let t_p1 = -1
let t_p4 = -1
meas tran t_p1 when v(clk)=half rise=1 from=7.8u
meas tran t_p4 when v(clk)=half rise=4 from=7.8u
let t_n1 = -1
let t_n4 = -1
meas tran t_n1 when v(clk)=half rise=1 from=10.3u
meas tran t_n4 when v(clk)=half rise=4 from=10.3u
* A window with too few edges gets the bound N/(window), since its rate is
* below that. The bound is conservative for the ratio rows, which have a floor.
let fp10_mhz = 4/1.8u/1e6
let fn10_mhz = 4/1.8u/1e6
if t_p1 > 0 and t_p4 > t_p1 and t_p4 < 9.6u
  let fp10_mhz = 3/(t_p4 - t_p1)/1e6
end
if t_n1 > 0 and t_n4 > t_n1 and t_n4 < 12.1u
  let fn10_mhz = 3/(t_n4 - t_n1)/1e6
end
echo "fp10_mhz = $&fp10_mhz"
echo "fn10_mhz = $&fn10_mhz"
let sym10 = fn10_mhz/fp10_mhz
echo "sym10 = $&sym10"

* 50 mV, ten periods each
let t_pp1 = -1
let t_pp11 = -1
meas tran t_pp1 when v(clk)=half rise=1 from=12.8u
meas tran t_pp11 when v(clk)=half rise=11 from=12.8u
let t_nn1 = -1
let t_nn11 = -1
meas tran t_nn1 when v(clk)=half rise=1 from=14.0u
meas tran t_nn11 when v(clk)=half rise=11 from=14.0u
let fp50_mhz = 11/0.5u/1e6
let fn50_mhz = 11/0.5u/1e6
if t_pp1 > 0 and t_pp11 > t_pp1 and t_pp11 < 13.3u
  let fp50_mhz = 10/(t_pp11 - t_pp1)/1e6
end
if t_nn1 > 0 and t_nn11 > t_nn1 and t_nn11 < 14.5u
  let fn50_mhz = 10/(t_nn11 - t_nn1)/1e6
end
echo "fp50_mhz = $&fp50_mhz"
echo "fn50_mhz = $&fn50_mhz"
if t_rest1 > 0 and t_rest4 > t_rest1 and t_rest4 < 7.5u
  let ratio_min = fp50_mhz/f0_mhz
  if fn50_mhz < fp50_mhz
    let ratio_min = fn50_mhz/f0_mhz
  end
  echo "ratio_min = $&ratio_min"
end

* large errors, five periods each, the faster one counts
let t_lp1 = -1
let t_lp6 = -1
meas tran t_lp1 when v(clk)=half rise=1 from=15.2u
meas tran t_lp6 when v(clk)=half rise=6 from=15.2u
let t_ln1 = -1
let t_ln6 = -1
meas tran t_ln1 when v(clk)=half rise=1 from=16.2u
meas tran t_ln6 when v(clk)=half rise=6 from=16.2u
let fmax_p = 6/0.3u/1e6
let fmax_n = 6/0.3u/1e6
if t_lp1 > 0 and t_lp6 > t_lp1 and t_lp6 < 15.5u
  let fmax_p = 5/(t_lp6 - t_lp1)/1e6
end
if t_ln1 > 0 and t_ln6 > t_ln1 and t_ln6 < 16.5u
  let fmax_n = 5/(t_ln6 - t_ln1)/1e6
end
let fmax_mhz = fmax_p
if fmax_n > fmax_p
  let fmax_mhz = fmax_n
end
echo "fmax_mhz = $&fmax_mhz"
.endc

.end
