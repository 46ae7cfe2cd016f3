* ============================================================================
* pad_dwells.sp  Pad error of known dwells, above and below each node
* ============================================================================
* 16 us dwells from 10 us with 2 ns edges. Each starts at 1.8 V, sits 0.1 V
* above its final level until 14.5 us in, and is read over its last 1 us.
* Nodes are 1.2, 0.7012, 0.45 and 0 V for codes 0 to 3, code 9 is idle.
* dwell 0, code 0: |1.2003 - 1.2| = 0.3 mV
* dwell 2, code 1: |0.7000 - 0.7012| = 1.2 mV
* dwell 3, code 3: |0.0005 - 0| = 0.5 mV
* dwell 4, code 2: |0.4520 - 0.45| = 2.0 mV
* expect reads   4   0
* expect err_0   0.3 0.001
* expect err_1   1.2 0.001
* expect err_2   0.5 0.001
* expect err_3   2.0 0.001
Vpad  pad 0 pwl(0u 0 10u 0 10.002u 1.8 13u 1.3003 24.5u 1.3003
+    24.502u 1.2003 26u 1.2003 26.002u 1.8 29u 0.1 40.5u 0.1 40.502u 0 42u 0
+    42.002u 1.8 45u 0.8 56.5u 0.8 56.502u 0.7 58u 0.7 58.002u 1.8
+    61u 0.1005 72.5u 0.1005 72.502u 0.0005 74u 0.0005 74.002u 1.8 77u 0.552
+    88.5u 0.552 88.502u 0.452 95u 0.452)
Rpad  pad 0 1k

.control
tran 10n 95u 0 10n
compose pad_codes values 0 9 1 3 2
compose pad_nodes values 1.2 0.7012 0.45 0
let pad_in     = v(pad)
let pad_first  = 10u
let pad_length = 16u
let pad_rise   = 2n
let pad_read   = 1u
source $ROOT/benches/measure/pad.ctl
echo "result reads $&pad_reads"
let k = 0
while k lt pad_reads
  let err = pad_err_mv[k]
  echo "result err_$&k $&err"
  let k = k + 1
end
.endc
.end
