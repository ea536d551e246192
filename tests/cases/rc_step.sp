* ==============================================================================
* rc_step.sp               load current step on an RC-fed node
* ==============================================================================

* supply through RS onto CL, load step of 3 mA at 1 us
VDD    vdd    0      dc 1.2
RS     vdd    out    10
CL     out    0      100n
ILOAD  out    0      pulse(0 3m 1u 1n 1n 1 2)

.control
set num_threads=1
set filetype=ascii
tran 10n 8u 0 10n
write rc_step.raw v(out)
.endc

.end
