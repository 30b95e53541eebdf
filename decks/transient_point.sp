alterparam ramp=@RAMP@
alterparam cload=@LOAD@
alterparam t_fall=@T_FALL@
reset
tran @MAX_STEP@ @STOP@ 0 @MAX_STEP@
meas tran cell_rise trig v(in) val=@IN_RISE_V@ td=@RISE_TD@ @IN_RISE_EDGE@=1 targ v(out) val=@OUT_RISE_V@ td=@RISE_TD@ rise=1
meas tran cell_fall trig v(in) val=@IN_FALL_V@ td=@FALL_TD@ @IN_FALL_EDGE@=1 targ v(out) val=@OUT_FALL_V@ td=@FALL_TD@ fall=1
meas tran rise_transition trig v(out) val=@SLEW_LOW_RISE_V@ td=@RISE_TD@ rise=1 targ v(out) val=@SLEW_HIGH_RISE_V@ td=@RISE_TD@ rise=1
meas tran fall_transition trig v(out) val=@SLEW_HIGH_FALL_V@ td=@FALL_TD@ fall=1 targ v(out) val=@SLEW_LOW_FALL_V@ td=@FALL_TD@ fall=1
meas tran charge_rise integ i(vin) from=0 to=@T_FALL@
meas tran charge_fall integ i(vin) from=@T_FALL@ to=@STOP@
echo "point @INDEX@ $&cell_rise $&cell_fall $&rise_transition $&fall_transition $&charge_rise $&charge_fall"
