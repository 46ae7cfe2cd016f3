*ng_script
* ============================================================================
* excursion.ctl  Peak and largest fall of a waveform after an edge
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit. An
* ordinary title would load an empty circuit in its place.
.control
unlet excursion_peak excursion_over excursion_fall
unset excursion_fault

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* A NaN sample passes every comparison below, so every input is checked for
* one.
foreach excursion_name excursion_in excursion_final excursion_from excursion_to time
  let excursion_count = 0
  let excursion_count = length($excursion_name)
  if excursion_count = 0
    set excursion_fault = $excursion_name
  else
    if maximum((mag($excursion_name) - mag($excursion_name)) ne 0) ne 0
      set excursion_fault = $excursion_name
    end
  end
end
if $?excursion_fault = 0
  if length(excursion_in) ne length(time)
    set excursion_fault = excursion_in
  end
  if length(excursion_final) ne 1
    set excursion_fault = excursion_final
  end
  if length(excursion_from) ne 1
    set excursion_fault = excursion_from
  end
  if length(excursion_to) ne 1
    set excursion_fault = excursion_to
  end
end
if $?excursion_fault = 0
  if abs(excursion_final) = 0
    set excursion_fault = excursion_final
  end
  if excursion_to le excursion_from
    set excursion_fault = excursion_to
  end
end
if $?excursion_fault = 0
  let excursion_window = (time ge excursion_from) * (time le excursion_to)
  if maximum(excursion_window) = 0
    set excursion_fault = excursion_from
  end
end

* ----------------------------------------------------------------------------
* Running maximum inside the window and the largest fall below it
* ----------------------------------------------------------------------------
if $?excursion_fault
  echo "Error: excursion.ctl: $excursion_fault is missing, not a number, of the wrong length or out of range"
else
  let excursion_n = length(time)
  let excursion_k = 0
  let excursion_started = 0
  let excursion_high = 0
  let excursion_drop = 0
  while excursion_k lt excursion_n
    if excursion_window[excursion_k] ne 0
      let excursion_x = excursion_in[excursion_k]
      if excursion_started = 0
        let excursion_high = excursion_x
        let excursion_started = 1
      end
      if excursion_x gt excursion_high
        let excursion_high = excursion_x
      end
      if excursion_high - excursion_x gt excursion_drop
        let excursion_drop = excursion_high - excursion_x
      end
    end
    let excursion_k = excursion_k + 1
  end

  * a peak below the settled value is no overshoot, and signoff fails a
  * negative figure against a lone maximum
  let excursion_peak = excursion_high
  let excursion_over = 100*(excursion_high - excursion_final)/abs(excursion_final)
  if excursion_over lt 0
    let excursion_over = 0
  end
  let excursion_fall = 100*excursion_drop/abs(excursion_final)
end

unlet excursion_count excursion_window excursion_n excursion_k excursion_started
unlet excursion_high excursion_drop excursion_x
unset excursion_name excursion_fault
.endc
