alterparam v_in=@V_IN@
alterparam v_next=@V_NEXT@
alterparam v_start=@V_START@
alterparam v_out=@V_START@
alterparam v_end=@V_END@
reset
tran @STEP@ @STOP@ 0 @STEP@
meas tran q_out integ i(vout) from=@PUSH_START@ to=@STOP@
meas tran out_before find i(vout) at=@BEFORE@
meas tran out_after find i(vout) at=@STOP@
meas tran q_in integ i(vin) from=@PUSH_START@ to=@STOP@
meas tran in_before find i(vin) at=@BEFORE@
meas tran in_after find i(vin) at=@STOP@
@NEXT_CHARGE@
* the holding sources' own DC currents, before the push and after it settles, are taken off; vin
* carries the DC current of the stages before it where they follow it off the rails
let step_out = q_out - out_before * (@STOP@ - @PUSH_START@) - (out_after - out_before) * (@STOP@ - @PUSH_MIDDLE@)
let step_in = q_in - in_before * (@STOP@ - @PUSH_START@) - (in_after - in_before) * (@STOP@ - @PUSH_MIDDLE@)
let step_next = q_next - next_before * (@STOP@ - @PUSH_START@) - (next_after - next_before) * (@STOP@ - @PUSH_MIDDLE@)
echo "charge @EDGE@ $&step_out $&step_in $&step_next $&out_before"
