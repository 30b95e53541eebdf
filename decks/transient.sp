* hopdelay characterisation of @CELL@, arc @INPUT@ to @OUTPUT@, side state @STATE@
* the input rises then falls in each transient, so both output edges come from one run
@MODELS@
.param vdd=@VDD@ ramp=100p cload=1f t_rise=@T_RISE@ t_fall=1n
@NETLIST@
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pwl(0 0 {t_rise} 0 {t_rise+ramp} {vdd} {t_fall} {vdd} {t_fall+ramp} 0)
xcell @PORTS@ @CELL@
cload out 0 {cload}
.control
set num_threads=1
@POINTS@
.endc
.end
