*ng_script
* ============================================================================
* staircase.ctl  Largest step and linearity of a code staircase
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit. An
* ordinary title would load an empty circuit in its place.
.control
unlet staircase_codes staircase_lsb_mv staircase_step_mv staircase_dnl_lsb
unset staircase_fault

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* staircase_in holds one level a code, in rising code order. A NaN passes
* every comparison below, so it is checked for first.
let staircase_count = 0
let staircase_count = length(staircase_in)
if staircase_count = 0
  set staircase_fault = staircase_in
else
  if maximum((mag(staircase_in) - mag(staircase_in)) ne 0) ne 0
    set staircase_fault = staircase_in
  end
end
if $?staircase_fault = 0
  if length(staircase_in) lt 3
    set staircase_fault = staircase_in
  end
end

* ----------------------------------------------------------------------------
* Steps, and deviation from the line through the end codes
* ----------------------------------------------------------------------------
* The line through the end codes is the tester's model of the trim, whose
* step is the change from the lowest to the highest code over their distance.
* The deviation is given in that step, so two neighbouring levels swapped
* read exactly one.
if $?staircase_fault = 0
  let staircase_codes = length(staircase_in)
  let staircase_last  = staircase_codes - 1
  let staircase_lsb   = (staircase_in[staircase_last] - staircase_in[0])/staircase_last
  if staircase_lsb le 0
    set staircase_fault = staircase_in
  end
end
if $?staircase_fault = 0
  let staircase_step_mv = 0
  let staircase_dnl_lsb = 0
  let staircase_k = 1
  while staircase_k lt staircase_codes
    let staircase_step = abs(staircase_in[staircase_k] - staircase_in[staircase_k - 1])*1e3
    if staircase_step gt staircase_step_mv
      let staircase_step_mv = staircase_step
    end
    let staircase_line = staircase_in[0] + staircase_k*staircase_lsb
    let staircase_off  = abs(staircase_in[staircase_k] - staircase_line)/staircase_lsb
    if staircase_off gt staircase_dnl_lsb
      let staircase_dnl_lsb = staircase_off
    end
    let staircase_k = staircase_k + 1
  end
  let staircase_lsb_mv = staircase_lsb*1e3
end
if $?staircase_fault
  echo "Error: staircase.ctl: $staircase_fault is missing, not a number, too short or not rising"
  unlet staircase_codes staircase_lsb_mv staircase_step_mv staircase_dnl_lsb
end

unlet staircase_count staircase_last staircase_lsb staircase_k staircase_step
unlet staircase_line staircase_off
unset staircase_fault
.endc
