* hopdelay DC output current of @CELL@, arc @INPUT@ to @OUTPUT@, side state @STATE@
* the output is held by vout; its current is positive out of the cell into the net
@MODELS@
.param vdd=@VDD@ v_hold=0 v_start=0 v_end=0
@NETLIST@
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 {v_hold}
vout out 0 pwl(0 {v_start} 20p {v_start} 120p {v_end})
xcell @PORTS@ @CELL@
.control
set num_threads=1
dc vin @IN_FROM@ @IN_TO@ @IN_STEP@ vout @OUT_FROM@ @OUT_TO@ @OUT_STEP@
let current = i(vout)
let sweep_in = v(in)
let sweep_out = v(out)
let k = 0
while k < length(current)
  let current_k = current[k]
  let in_k = sweep_in[k]
  let out_k = sweep_out[k]
  echo "dc $&k $&in_k $&out_k $&current_k"
  let k = k + 1
end
* Miller charge: input held at the level that lets the output rise (then fall), output pushed rail to rail
alterparam v_hold=@HOLD_RISE@
alterparam v_start=0
alterparam v_end=@VDD@
reset
tran 1p 400p 0 1p
meas tran miller_rise integ i(vin) from=0 to=400p
echo "miller rise $&miller_rise"
alterparam v_hold=@HOLD_FALL@
alterparam v_start=@VDD@
alterparam v_end=0
reset
tran 1p 400p 0 1p
meas tran miller_fall integ i(vin) from=0 to=400p
echo "miller fall $&miller_fall"
.endc
.end
