*ng_script
* ============================================================================
* window.ctl  Operating point within the core window at every point
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit. An
* ordinary title would load an empty circuit in its place.
.control
unlet window_ok
unset window_fault

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* A NaN passes every comparison below, so every input is checked for one.
foreach window_name window_vbg window_vref window_core
  let window_count = 0
  let window_count = length($window_name)
  if window_count = 0
    set window_fault = $window_name
  else
    if maximum((mag($window_name) - mag($window_name)) ne 0) ne 0
      set window_fault = $window_name
    end
  end
end
if $?window_fault = 0
  if length(window_vref) ne length(window_vbg)
    set window_fault = window_vref
  end
  if length(window_core) ne length(window_vbg)
    set window_fault = window_core
  end
end

* ----------------------------------------------------------------------------
* Window
* ----------------------------------------------------------------------------
let window_v_low  = 1.14
let window_v_high = 1.26
let window_i_low  = 1.5e-6
let window_i_high = 4.5e-6
if $?window_fault
  echo "Error: window.ctl: $window_fault is missing, not a number or of the wrong length"
else
  let window_bad = (window_vbg lt window_v_low) + (window_vbg gt window_v_high)
  +              + (window_vref lt window_v_low) + (window_vref gt window_v_high)
  +              + (window_core lt window_i_low) + (window_core gt window_i_high)
  let window_ok = maximum(window_bad) eq 0
end

unlet window_count window_bad window_v_low window_v_high window_i_low window_i_high
unset window_name window_fault
.endc
