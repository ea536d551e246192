* ==============================================================================
* resistor_noise.sp        thermal noise of the kit's poly resistors
* ==============================================================================

* Each resistor is fed by a 1 A AC current with no DC current, so v(n) is
* its impedance and its noise must be sqrt(4kT|Z|).

* absolute temperature as a node
BTK    tk     0      V=temper+273.15

* rhigh, one divider unit
IH     0      nh     dc 0 ac 1
XRH    nh     0      0      rhigh  w=1u  l=35u  b=0

* rppd, the adaptive bias resistor
IP     0      np     dc 0 ac 1
XRP    np     0      0      rppd   w=1u  l=20u  b=0

* rhigh with the divider's 2 uA, for its flicker noise
ID     0      nd     dc 2u ac 1
XRD    nd     0      0      rhigh  w=1u  l=35u  b=0

* ideal resistor near rhigh's value
II     0      ni     dc 0 ac 1
RI     ni     0      50k

* ------------------------------------------------------------------------------
* noise against 4kTR
* ------------------------------------------------------------------------------

.control
* KLU gives wrong .noise results.
option sparse

op
let kelvin = v(tk)
echo "temperature: $&kelvin K"

ac lin 1 1k 1k
let rhigh_kohm = mag(v(nh)) / 1000
let rppd_kohm  = mag(v(np)) / 1000
let ideal_kohm = mag(v(ni)) / 1000
print rhigh_kohm rppd_kohm ideal_kohm

* noise1 to noise8: spectrum and total of each run, 10 Hz to 100 kHz
noise v(nh) IH dec 1 10 100k
noise v(np) IP dec 1 10 100k
noise v(ni) II dec 1 10 100k
noise v(nd) ID dec 1 10 100k

setplot ac1
let thermal_rhigh = sqrt(4 * 1.380649e-23 * kelvin * rhigh_kohm * 1000)
let thermal_rppd  = sqrt(4 * 1.380649e-23 * kelvin * rppd_kohm * 1000)
let thermal_ideal = sqrt(4 * 1.380649e-23 * kelvin * ideal_kohm * 1000)
let rhigh_nv    = noise1.onoise_spectrum[2] * 1e9
let rppd_nv     = noise3.onoise_spectrum[2] * 1e9
let ideal_nv    = noise5.onoise_spectrum[2] * 1e9
let rhigh_ratio = noise1.onoise_spectrum[2] / thermal_rhigh
let rppd_ratio  = noise3.onoise_spectrum[2] / thermal_rppd
let ideal_ratio = noise5.onoise_spectrum[2] / thermal_ideal
print rhigh_nv rhigh_ratio rppd_nv rppd_ratio ideal_nv ideal_ratio

let rhigh_2u_10_nv   = noise7.onoise_spectrum[0] * 1e9
let rhigh_2u_1k_nv   = noise7.onoise_spectrum[2] * 1e9
let rhigh_2u_100k_nv = noise7.onoise_spectrum[4] * 1e9
print rhigh_2u_10_nv rhigh_2u_1k_nv rhigh_2u_100k_nv
.endc

.end
