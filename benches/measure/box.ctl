*ng_script
* ============================================================================
* box.ctl  Box-method temperature coefficient of a sweep
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit. An
* ordinary title would load an empty circuit in its place.
.control
unlet box_points box_max box_min box_mean box_ppm
unset box_fault

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* A NaN is skipped by maximum and minimum, so every input is checked for one.
foreach box_name box_in box_span
  let box_count = 0
  let box_count = length($box_name)
  if box_count = 0
    set box_fault = $box_name
  else
    if maximum((mag($box_name) - mag($box_name)) ne 0) ne 0
      set box_fault = $box_name
    end
  end
end
if $?box_fault = 0
  if length(box_in) lt 2
    set box_fault = box_in
  end
  if box_span le 0
    set box_fault = box_span
  end
end

* ----------------------------------------------------------------------------
* Box over the sweep
* ----------------------------------------------------------------------------
if $?box_fault
  echo "Error: box.ctl: $box_fault is missing, not a number or out of range"
else
  let box_points = length(box_in)
  let box_max    = maximum(box_in)
  let box_min    = minimum(box_in)
  let box_mean   = mean(box_in)
  let box_ppm    = (box_max - box_min)/(box_mean*box_span)*1e6
end

unlet box_count
unset box_name box_fault
.endc
