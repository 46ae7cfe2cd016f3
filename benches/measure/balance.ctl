*ng_script
* ============================================================================
* balance.ctl  Balance point of the core's two branches in a sweep
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit. An
* ordinary title would load an empty circuit in its place.
.control
unlet balance_found balance_count balance_at_vbg balance_at_core
unset balance_fault

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* A NaN passes every comparison below, so every input is checked for one.
foreach balance_name balance_va balance_vb balance_vbg balance_core balance_floor
  let balance_count = 0
  let balance_count = length($balance_name)
  if balance_count = 0
    set balance_fault = $balance_name
  else
    if maximum((mag($balance_name) - mag($balance_name)) ne 0) ne 0
      set balance_fault = $balance_name
    end
  end
end
if $?balance_fault = 0
  let balance_points = length(balance_va)
  if balance_points lt 2
    set balance_fault = balance_va
  end
  foreach balance_name balance_vb balance_vbg balance_core
    if length($balance_name) ne balance_points
      set balance_fault = $balance_name
    end
  end
  if balance_floor le 0
    set balance_fault = balance_floor
  end
end

* ----------------------------------------------------------------------------
* Crossing
* ----------------------------------------------------------------------------
* Between two neighbouring points, taken in order of rising core current,
* va - vb must fall from above zero to zero or below while both currents are
* above the floor. This skips the dead solution (no current, va = vb = 0)
* and works for a sweep in either direction. More than one such crossing
* leaves the core without a single balance point, so none is given.
if $?balance_fault
  echo "Error: balance.ctl: $balance_fault is missing, not a number, of the wrong length or out of range"
else
  let balance_diff  = balance_va - balance_vb
  let balance_count = 0
  let balance_k     = 0
  while balance_k lt balance_points - 1
    let balance_lo = balance_k
    let balance_hi = balance_k + 1
    if balance_core[balance_hi] lt balance_core[balance_lo]
      let balance_lo = balance_k + 1
      let balance_hi = balance_k
    end
    let balance_d_lo = balance_diff[balance_lo]
    let balance_d_hi = balance_diff[balance_hi]
    let balance_live = (balance_core[balance_lo] ge balance_floor) * (balance_core[balance_hi] ge balance_floor)
    if balance_live * (balance_d_lo gt 0) * (balance_d_hi le 0) gt 0
      let balance_t     = balance_d_lo / (balance_d_lo - balance_d_hi)
      let balance_x_vbg = balance_vbg[balance_lo] + balance_t * (balance_vbg[balance_hi] - balance_vbg[balance_lo])
      let balance_x_i   = balance_core[balance_lo] + balance_t * (balance_core[balance_hi] - balance_core[balance_lo])
      let balance_count = balance_count + 1
    end
    let balance_k = balance_k + 1
  end
  let balance_found = balance_count eq 1
  if balance_found
    let balance_at_vbg  = balance_x_vbg
    let balance_at_core = balance_x_i
  end
end

unlet balance_points balance_diff balance_k balance_lo balance_hi balance_d_lo balance_d_hi
unlet balance_live balance_t balance_x_vbg balance_x_i
unset balance_name balance_fault
.endc
