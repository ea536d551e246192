* ==============================================================================
* noise.sp                 output noise at 1 mA and 10 mA, 200 pF
* ==============================================================================

.include ../spice/kusadaptldo.spice

* supply, the noise analysis's input
VIN    vin    0       {vdd}  ac 1

* reference through the reference's own resistance
* RREF is noiseless, so the figures hold the macro's noise alone. A
* reference's own noise reaches VOUT with the divider's gain, 1.09.
VREFS  vrefs  0       1.1
RREF   vrefs  vref    20k    noisy=0

* bias from a PMOS mirror on VIN
XMB1   pb     pb      vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias  pb      vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb     0       2u

* load, set by VSET in amperes
* The sink loses compliance below about 0.1 V, as in the psrr bench. A
* B-source makes no noise, so the load adds none to VOUT.
VSET   iset   0       1m
BLOAD  vout   0       I=v(iset)*tanh(v(vout)/0.1)
CLOAD  vout   0       200p

XDUT   vin    0       vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* noise at each load
* ------------------------------------------------------------------------------

.control
* KLU gives wrong .noise results, so the sparse solver is named here in case
* the configuration's options ever select KLU.
option sparse

* ngspice falls back to a transient operating point when Newton, gmin and
* source stepping all fail, and that end state need not be a DC solution.
* The fallback is switched off so such a point stops the run instead.
optran 1 1 1 0 10u 0

set filetype=ascii
foreach load 1m 10m
  alter vset dc = $load

  op
  let vout_op = v(vout)
  echo "operating point at $load: VOUT $&vout_op V"

  * The last argument keeps every device's share in the spectrum's plot.
  noise v(vout) vin dec 20 10 100k 1
  let total_uv = onoise_total * 1e6
  set total = "$&total_uv"

  * spectrum, 20 points a decade from 10 Hz
  setplot previous
  let spot_1k_nv   = onoise_spectrum[40] * 1e9
  let spot_100k_nv = onoise_spectrum[80] * 1e9
  let grid_error   = abs(frequency[40] / 1k - 1) + abs(frequency[80] / 100k - 1)
  write noise_{$load}.raw

  if grid_error < 1e-6
    echo noise_1k_{$load}_nv = $&spot_1k_nv
    echo noise_100k_{$load}_nv = $&spot_100k_nv
    echo noise_{$load}_uvrms = $total
  else
    echo noise spectrum off its grid at $load
  end
end
.endc

.end
