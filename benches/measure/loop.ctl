*ng_script
* ============================================================================
* loop.ctl  Loop gain, UGF and phase margin from Middlebrook probes
* ============================================================================
* The ng_script title makes source run these lines on the loaded circuit. An
* ordinary title would load an empty circuit in its place.
.control
unlet loop_t loop_tdb loop_tph loop_ugf loop_phase loop_pm loop_dc_db
unset loop_fault

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The voltage run is read from the plot named by loop_tv_plot, which is
* cleared below so that a stale plot is never read twice.
unlet loop_tv loop_ti
if $?loop_tv_plot
  let loop_tv = -{$loop_tv_plot}.loop_vret/{$loop_tv_plot}.loop_vinj
end
foreach loop_name loop_tv loop_iprobe frequency
  let loop_count = 0
  let loop_count = length($loop_name)
  if loop_count = 0
    set loop_fault = $loop_name
  else
    if maximum((mag($loop_name) - mag($loop_name)) ne 0) ne 0
      set loop_fault = $loop_name
    end
  end
end
let loop_count = 0
let loop_count = length(loop_tv)
if loop_count = 0
  set loop_fault = loop_tv_plot/loop_vinj/loop_vret
end
if $?loop_fault = 0
  if length(loop_tv) ne length(frequency)
    set loop_fault = loop_tv
  end
  if length(loop_iprobe) ne length(frequency)
    set loop_fault = loop_iprobe
  end
end

* ----------------------------------------------------------------------------
* Combined loop gain and its crossing of 0 dB
* ----------------------------------------------------------------------------
if $?loop_fault = 0
  let loop_ti = (1 + loop_iprobe)/(-loop_iprobe)
  let loop_t = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
  let loop_tdb = db(loop_t)
  let loop_tph = 180/pi*cph(loop_t)
  let loop_dc_db = loop_tdb[0]
  meas ac loop_ugf when loop_tdb=0 fall=1
  meas ac loop_phase find loop_tph when loop_tdb=0 fall=1
  let loop_count = 0
  let loop_count = length(loop_ugf)*length(loop_phase)
  if loop_count = 0
    set loop_fault = loop_tdb
    unlet loop_ugf loop_phase loop_dc_db
  else
    let loop_pm = 180 + loop_phase
  end
end
if $?loop_fault
  echo "Error: loop.ctl: $loop_fault is missing, not a number or never falls through 0 dB"
end

unlet loop_count loop_tv loop_ti
unset loop_name loop_fault loop_tv_plot
.endc
