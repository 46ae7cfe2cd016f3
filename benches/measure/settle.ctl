*ng_script
* ============================================================================
* settle.ctl  Settling by last excursion after each edge
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit. An
* ordinary title would load an empty circuit in its place.
.control
unlet settle_times settle_worst
unset settle_fault

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* A NaN sample never counts as outside the band, so every input is checked
* for one.
foreach settle_name settle_in settle_final settle_band settle_edges settle_ends time
  let settle_count = 0
  let settle_count = length($settle_name)
  if settle_count = 0
    set settle_fault = $settle_name
  else
    if maximum((mag($settle_name) - mag($settle_name)) ne 0) ne 0
      set settle_fault = $settle_name
    end
  end
end
if $?settle_fault = 0
  if length(settle_in) ne length(time)
    set settle_fault = settle_in
  end
  if length(settle_ends) ne length(settle_edges)
    set settle_fault = settle_ends
  end
end

* ----------------------------------------------------------------------------
* Last sample outside the band, from each edge to the end of its window
* ----------------------------------------------------------------------------
if $?settle_fault
  echo "Error: settle.ctl: $settle_fault is missing, not a number or of the wrong length"
else
  let settle_outside = abs(settle_in - settle_final) gt settle_band*abs(settle_final)
  let settle_times = settle_edges*0
  let settle_k = 0
  while settle_k lt length(settle_edges)
    * a single edge is a scalar, which ngspice will not index
    if length(settle_edges) = 1
      let settle_edge = settle_edges
      let settle_end  = settle_ends
    else
      let settle_edge = settle_edges[settle_k]
      let settle_end  = settle_ends[settle_k]
    end
    let settle_last = maximum(settle_outside*(time gt settle_edge)*(time le settle_end)*time)
    let settle_time = 0
    if settle_last gt settle_edge
      let settle_time = settle_last - settle_edge
    end
    if length(settle_edges) = 1
      let settle_times = settle_time
    else
      let settle_times[settle_k] = settle_time
    end
    let settle_k = settle_k + 1
  end
  let settle_worst = maximum(settle_times)
end

unlet settle_count settle_outside settle_k settle_edge settle_end settle_last settle_time
unset settle_name settle_fault
.endc
