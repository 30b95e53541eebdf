dc vin @IN_FROM@ @IN_TO@ @IN_STEP@ vout @OUT_FROM@ @OUT_TO@ @OUT_STEP@
let current = i(vout)
let sweep_in = v(@IN_NODE@)
let sweep_out = v(@OUT_NODE@)
let k = 0
while k < length(current)
  let current_k = current[k]
  let in_k = sweep_in[k]
  let out_k = sweep_out[k]
  echo "dc $&in_k $&out_k $&current_k"
  let k = k + 1
end
