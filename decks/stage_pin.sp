alterparam v_in=0
alterparam v_in_end=@VDD@
alterparam t_in=@IN_START@
alterparam t_in_end=@IN_END@
alterparam v_out=@OUT_FROM@
alterparam v_start=@OUT_FROM@
alterparam v_end=@V_OUT@
alterparam t_push=@OUT_START@
alterparam t_push_end=@OUT_END@
reset
tran @STEP@ @STOP@ 0 @STEP@
@SAMPLES@
