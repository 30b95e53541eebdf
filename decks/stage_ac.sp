alterparam v_in=@V_IN@
alterparam v_out=@V_OUT@
alterparam v_start=@V_OUT@
alterparam v_end=@V_OUT@
alterparam v_next=@V_NEXT@
reset
ac lin 1 @FREQUENCY@ @FREQUENCY@
let c_self = -imag(i(vout)) / (2 * pi * @FREQUENCY@)
let c_in = imag(i(vin)) / (2 * pi * @FREQUENCY@)
let c_next = @NEXT_AC@
echo "ac @EDGE@ $&c_self $&c_in $&c_next"
