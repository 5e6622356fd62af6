* VCO alone: top CLK rate with either coupling input stepped down by 300 mV

* supply and inputs
VSUP vin 0 {vdd}
* VAP and VAN come from 1 kohm, about the preamplifier's output resistance
VAPSRC vapsrc 0 pwl(0 0.8 0.5u 0.8 0.5001u 0.5 0.9u 0.5 0.9001u 0.8)
RAP vapsrc vap 1k
VANSRC vansrc 0 pwl(0 0.35 1.2u 0.35 1.2001u 0.05)
RAN vansrc van 1k
* auto-zero at start and again before the second window, 100 ps edges
VSW swsrc 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 1.0u 0 1.0001u {vdd} 1.05u {vdd} 1.0501u 0)
RSW swsrc sw 50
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
tran 0.1n 1.6u 0 0.1n
let half = v(vin)[0]/2
let t_p1 = -1
let t_p6 = -1
meas tran t_p1 when v(clk)=half rise=1 from=0.6u
meas tran t_p6 when v(clk)=half rise=6 from=0.6u
let t_n1 = -1
let t_n6 = -1
meas tran t_n1 when v(clk)=half rise=1 from=1.3u
meas tran t_n6 when v(clk)=half rise=6 from=1.3u
if t_p1 > 0 and t_p6 > t_p1 and t_p6 < 0.9u and t_n1 > 0 and t_n6 > t_n1
  let fmax_p = 5/(t_p6 - t_p1)/1e6
  let fmax_n = 5/(t_n6 - t_n1)/1e6
  let fmax_mhz = fmax_p
  if fmax_n > fmax_p
    let fmax_mhz = fmax_n
  end
  echo "fmax_p_mhz = $&fmax_p"
  echo "fmax_n_mhz = $&fmax_n"
  echo "fmax_mhz = $&fmax_mhz"
end
.endc

.end
