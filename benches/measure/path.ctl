*ng_script
* ============================================================================
* path.ctl  Worst on-resistance of the trim's selected paths
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit. An
* ordinary title would load an empty circuit in its place.
.control
unlet path_kohm path_worst path_ok
unset path_fault

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* path_drop_uv holds the fall of vsel under the test current and path_off_uv
* the distance of vsel from its code's tap with no current, one entry a code,
* both in uV. path_test_na is the test current and path_step_uv the tap step.
* A NaN passes every comparison below, so every input is checked for one.
foreach path_name path_drop_uv path_off_uv path_test_na path_step_uv
  let path_count = 0
  let path_count = length($path_name)
  if path_count = 0
    set path_fault = $path_name
  else
    if maximum((mag($path_name) - mag($path_name)) ne 0) ne 0
      set path_fault = $path_name
    end
  end
end
if $?path_fault = 0
  if length(path_off_uv) ne length(path_drop_uv)
    set path_fault = path_off_uv
  end
  if path_test_na le 0
    set path_fault = path_test_na
  end
  if path_step_uv le 0
    set path_fault = path_step_uv
  end
end

* ----------------------------------------------------------------------------
* Worst path, and every code on its own tap
* ----------------------------------------------------------------------------
* uV over nA is kohm. A code whose vsel sits more than a quarter step from
* its tap has selected another tap, so its resistance means nothing.
if $?path_fault
  echo "Error: path.ctl: $path_fault is missing, not a number or out of range"
else
  let path_each  = path_drop_uv/path_test_na
  let path_kohm  = maximum(path_each)
  let path_worst = 0
  let path_k = 0
  while path_k lt length(path_each)
    if path_each[path_k] = path_kohm
      let path_worst = path_k
    end
    let path_k = path_k + 1
  end
  let path_ok = maximum(path_off_uv gt path_step_uv/4) eq 0
end

unlet path_count path_each path_k
unset path_name path_fault
.endc
