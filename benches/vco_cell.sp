* VCO alone: resting rate, and top CLK rate on a large error of either sign

* supply
VSUP vin 0 {vdd}

* coupling inputs as the preamplifier drives them, 10 kohm source each
* Stage 2 inverts stage 1, so VAP and VAN always move apart. An undershoot
* (3.3 us) takes VAP up to VIN and VAN down to 0.05 V, which drives XIN. An
* overshoot (3.9 us) moves both by 0.4 V the other way, which drives XIP.
VAPSRC vapsrc 0 pwl(0 1.0 3.3u 1.0 3.3001u {vdd} 3.7u {vdd} 3.7001u 1.0
+ 3.9u 1.0 3.9001u 0.6)
RAP vapsrc vap 10k
VANSRC vansrc 0 pwl(0 0.45 3.3u 0.45 3.3001u 0.05 3.7u 0.05 3.7001u 0.45
+ 3.9u 0.45 3.9001u 0.85)
RAN vansrc van 10k

* auto-zero at the start and before each step, 100 ps edges
* The rest lasts 3 us, so two rising edges fit even at the extracted
* netlist's slowest resting rate (about 0.85 MHz).
VSW swsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0
+ 3.2u 0 3.2001u {vdd} 3.25u {vdd} 3.2501u 0
+ 3.8u 0 3.8001u {vdd} 3.85u {vdd} 3.8501u 0)
RSW swsrc sw 50

* unused inputs
VLOW low 0 0
RPARKP low parkp 50
RPARKN low parkn 50
RCLKEXT low clkext 50
RCLKSEL low clksel 50

XVCO vin 0 vap van sw parkp parkn clkext clksel clk vco
CCLK clk 0 30f

.control
set num_threads=1
* The maximum step is 0.1 ns, as in every bench that holds the VCO
save v(clk) v(vin)
tran 0.1n 4.3u 0 0.1n
let half = v(vin)[0]/2

* rest, one period after the first rising edge
let t_r1 = -1
let t_r2 = -1
meas tran t_r1 when v(clk)=half rise=1 from=0.25u
meas tran t_r2 when v(clk)=half rise=2 from=0.25u
if t_r1 > 0 and t_r2 > t_r1 and t_r2 < 3.2u
  let f0_mhz = 1/(t_r2 - t_r1)/1e6
  echo "f0_mhz = $&f0_mhz"
end

* each side, five periods from 50 ns after its step
let t_n1 = -1
let t_n6 = -1
meas tran t_n1 when v(clk)=half rise=1 from=3.35u
meas tran t_n6 when v(clk)=half rise=6 from=3.35u
let t_p1 = -1
let t_p6 = -1
meas tran t_p1 when v(clk)=half rise=1 from=3.95u
meas tran t_p6 when v(clk)=half rise=6 from=3.95u
if t_n1 > 0 and t_n6 > t_n1 and t_n6 < 3.7u and t_p1 > 0 and t_p6 > t_p1
  let fmax_n = 5/(t_n6 - t_n1)/1e6
  let fmax_p = 5/(t_p6 - t_p1)/1e6
  let fmax_mhz = fmax_n
  if fmax_p < fmax_n
    let fmax_mhz = fmax_p
  end
  echo "fmax_n_mhz = $&fmax_n"
  echo "fmax_p_mhz = $&fmax_p"
  echo "fmax_mhz = $&fmax_mhz"
end
.endc

.end
