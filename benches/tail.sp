* tail: one input-pair tail with its npn reference, collector held at set Vce values
* The reference and tail repeat XQREF, XRREF, XCBASE, XQTP and XRTP of the bias cell.
* XMNF's 300 uA comes from an ideal source here, and the collector is held through a
* noiseless 1 ohm resistor, so the noise across it is the tail's collector noise current.

* reference and tail
Iref 0 npn_base 300u
XQREF npn_base npn_base ref_emitter 0 npn13G2 Nx=1
XRREF ref_emitter 0 0 rppd w=2u l=2.8u
XCBASE npn_base 0 cap_cmim w=26u l=26u
XQTP collector npn_base emitter 0 npn13G2 Nx=4
XRTP emitter 0 0 rppd w=20u l=1.7u

* collector supply and sense
Vc supply 0 dc 1 ac 1
Rsense supply collector 1 noisy=0

.control
set numdgt=6
echo "Vce_set Vce Vbc Ic_mA dIc_dVce_mS C_fF noise_1GHz_pA_rtHz noise_1MHz_20GHz_uA" > tail.txt
foreach vce 0.25 0.3 0.336 0.504 0.56 0.647 1.0
  op
  let supply_set = $vce + v(emitter)
  set supply = "$&supply_set"
  alter Vc dc = $supply
  op
  let vce_op = v(collector) - v(emitter)
  let vbc_op = v(npn_base) - v(collector)
  let ic_ma = @q.xqtp.qnpn13g2[ic] * 1000
  set vce_found = "$&vce_op"
  set vbc_found = "$&vbc_op"
  set ic_found = "$&ic_ma"

  * output conductance from a 2 mV step of the supply
  let supply_up = $supply + 1m
  set supply_up = "$&supply_up"
  alter Vc dc = $supply_up
  op
  let ic_up = @q.xqtp.qnpn13g2[ic] * 1000
  set ic_up = "$&ic_up"
  let supply_down = $supply - 1m
  set supply_down = "$&supply_down"
  alter Vc dc = $supply_down
  op
  let g_ms = ($ic_up - @q.xqtp.qnpn13g2[ic] * 1000) / 2m
  set g_found = "$&g_ms"
  alter Vc dc = $supply

  * collector capacitance at 1 GHz
  ac lin 1 1e9 1e9
  let c_ff = imag(-i(vc)) / (2 * pi * 1e9) * 1e15
  set c_found = "$&c_ff"

  * collector noise current, spot and 1 MHz to 20 GHz
  noise v(collector) Vc lin 2 1e9 2e9
  setplot previous
  let spot_pa = onoise_spectrum[0] * 1e12
  set spot_found = "$&spot_pa"
  noise v(collector) Vc dec 20 1e6 20e9
  let total_ua = onoise_total * 1e6
  set total_found = "$&total_ua"
  echo "$vce $vce_found $vbc_found $ic_found $g_found $c_found $spot_found $total_found" >> tail.txt
end
rusage time > cputime.txt
.endc
.end
