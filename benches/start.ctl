*ng_script
* ============================================================================
* start.ctl  Start the macro by transient and keep its nodes as guesses
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit.
.control
save v(gl) v(va) v(vb) v(vbg) v(vref) v(nbias) v(pbias)
tran 50n 50u

let start_last = length(v(vref)) - 1
foreach start_node gl va vb vbg vref nbias pbias
  let start_value = v($start_node)[start_last]
  alterparam start_$start_node = $&start_value
end
reset
unlet start_last start_value
unset start_node
.endc
