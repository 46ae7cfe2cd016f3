*ng_script
* ============================================================================
* pad.ctl  Pad error at the end of each mux dwell
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit. An
* ordinary title would load an empty circuit in its place.
.control
unlet pad_reads pad_err_mv
unset pad_fault

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* pad_codes holds one code a dwell, an index into pad_nodes or 9 for idle.
* ngspice will not index a vector of one, so at least two dwells must read
* the pad and at least two nodes must be given.
foreach pad_name pad_in pad_codes pad_nodes pad_first pad_length pad_rise pad_read time
  let pad_count = 0
  let pad_count = length($pad_name)
  if pad_count = 0
    set pad_fault = $pad_name
  else
    if maximum((mag($pad_name) - mag($pad_name)) ne 0) ne 0
      set pad_fault = $pad_name
    end
  end
end
if $?pad_fault = 0
  if length(pad_in) ne length(time)
    set pad_fault = pad_in
  end
  let pad_valid = (pad_codes eq 9) + (pad_codes ge 0)*(pad_codes lt length(pad_nodes))*(pad_codes eq floor(pad_codes))
  let pad_reads = length(pad_codes) - mean(pad_codes eq 9)*length(pad_codes)
  if (minimum(pad_valid) eq 0) | (pad_reads lt 1.5) | (length(pad_nodes) lt 2)
    set pad_fault = pad_codes
  end
end

* ----------------------------------------------------------------------------
* Average over the last part of each dwell that reads a node
* ----------------------------------------------------------------------------
if $?pad_fault = 0
  let pad_reads = floor(pad_reads + 0.5)
  let pad_err_mv = vector(pad_reads)
  let pad_index = 0
  let pad_k = 0
  while pad_k lt length(pad_codes)
    let pad_code = pad_codes[pad_k]
    if pad_code lt 9
      let pad_edge = pad_first + pad_k*pad_length + pad_rise
      let pad_from = pad_edge + pad_length - pad_read
      let pad_to   = pad_edge + pad_length - pad_rise
      unlet pad_level
      meas tran pad_level avg pad_in from=$&pad_from to=$&pad_to
      let pad_count = 0
      let pad_count = length(pad_level)
      if pad_count = 0
        set pad_fault = pad_in
        let pad_level = 0
      end
      let pad_node  = pad_nodes[pad_code]
      let pad_error = abs(pad_level - pad_node)*1e3
      let pad_err_mv[pad_index] = pad_error
      echo "dwell $&pad_k code $&pad_code: pad $&pad_level V, node $&pad_node V, error $&pad_error mV"
      let pad_index = pad_index + 1
    end
    let pad_k = pad_k + 1
  end
end
if $?pad_fault
  echo "Error: pad.ctl: $pad_fault is missing, not a number or out of range"
  unlet pad_reads pad_err_mv
end

unlet pad_count pad_valid pad_index pad_k pad_code pad_edge pad_from pad_to pad_level
unlet pad_node pad_error
unset pad_name pad_fault
.endc
