keep bank: writes, resets, acknowledges and two scan-period holds

.param vdd=1.2
.include ../cells/keep.sp

* SCHEDULE
* Each save lasts 60 ns, the shortest state of the logic (ff_hot). The late inputs show their old
* value when save rises and the new one 10 ns later, as the logic's last tick lands. Between
* writes every data input rests at vdd/2, the level of a powered-down inverter that floats.
.param edge=0.2n data_edge=1n save_width=60n late=10n
.param scan=26.3m
.param reset_end=100n
.param save1=500n
.param hold1_end={save1 + 200n + scan}
.param ack1={hold1_end + 100n}
.param save2={ack1 + 1u}
.param hold2_end={save2 + 200n + scan}
.param reset2={hold2_end + 100n}
.param save3={reset2 + 1u}
.param save4={save3 + 1u}
.param save5={save4 + 1u}
.param stop={save5 + 1u}

* SUPPLIES
* The block has a supply of its own, so that its current is measured alone. The kit cells that
* drive and load it sit on the second one.
Vkeep keep_source 0 {vdd}
Rkeep keep_source vdd 10
Vcells cells_source 0 {vdd}
Rcells cells_source vdd_cells 10

* CONTROL
* save comes from a kit NOR, rst_n and ack from kit buffers and rest from a kit NAND, all on vdd.
Vsave save_b_source 0 pwl(0 {vdd}
+ {save1} {vdd} {save1 + edge} 0 {save1 + save_width} 0 {save1 + save_width + edge} {vdd}
+ {save2} {vdd} {save2 + edge} 0 {save2 + save_width} 0 {save2 + save_width + edge} {vdd}
+ {save3} {vdd} {save3 + edge} 0 {save3 + save_width} 0 {save3 + save_width + edge} {vdd}
+ {save4} {vdd} {save4 + edge} 0 {save4 + save_width} 0 {save4 + save_width + edge} {vdd}
+ {save5} {vdd} {save5 + edge} 0 {save5 + save_width} 0 {save5 + save_width + edge} {vdd})
Vrst rst_source 0 pwl(0 0 {reset_end} 0 {reset_end + edge} {vdd}
+ {reset2} {vdd} {reset2 + edge} 0 {reset2 + 200n} 0 {reset2 + 200n + edge} {vdd}
+ {save5 + 20n} {vdd} {save5 + 20n + edge} 0 {save5 + 200n} 0 {save5 + 200n + edge} {vdd})
Vack ack_source 0 pwl(0 0
+ {ack1} 0 {ack1 + edge} {vdd} {ack1 + 200n} {vdd} {ack1 + 200n + edge} 0
+ {save3 + 20n} 0 {save3 + 20n + edge} {vdd} {save3 + 150n} {vdd} {save3 + 150n + edge} 0)
Vrest rest_b_source 0 pwl(0 0
+ {save3 + 400n} 0 {save3 + 400n + edge} {vdd} {save4 + 300n} {vdd} {save4 + 300n + edge} 0)
Xsave save save_b_source 0 vdd_cells 0 sg13g2_nor2_1
Xrst rst_n rst_source vdd_cells 0 sg13g2_buf_1
Xack ack ack_source vdd_cells 0 sg13g2_buf_1
Xrest rest rest_b_source vdd_cells vdd_cells 0 sg13g2_nand2_1

* DATA INPUTS
* One source a bit through 1 kohm, at vdd/2 except around the writes. first, third and fourth
* are the bit's value in writes 1, 3 and 4 (1 drives the inverted input low). Write 2 takes the
* complement of write 1, and write 5, cut by a reset, the value of write 1 again.
.subckt data_drive node first=0 third=0 fourth=0 late_bit=0
.param low_first={vdd*(1 - first)} low_second={vdd*first}
.param early_first={low_first + late_bit*vdd*(2*first - 1)}
.param early_second={low_second - late_bit*vdd*(2*first - 1)}
.param low_third={vdd*(1 - third)} low_fourth={vdd*(1 - fourth)}
.param rest_level={vdd/2}
Vdata source 0 pwl(0 {rest_level}
+ {save1 - 100n} {rest_level} {save1 - 100n + data_edge} {early_first}
+ {save1 + late} {early_first} {save1 + late + data_edge} {low_first}
+ {save1 + 200n} {low_first} {save1 + 200n + data_edge} {rest_level}
+ {save2 - 100n} {rest_level} {save2 - 100n + data_edge} {early_second}
+ {save2 + late} {early_second} {save2 + late + data_edge} {low_second}
+ {save2 + 200n} {low_second} {save2 + 200n + data_edge} {rest_level}
+ {save3 - 100n} {rest_level} {save3 - 100n + data_edge} {low_third}
+ {save3 + 200n} {low_third} {save3 + 200n + data_edge} {rest_level}
+ {save4 - 100n} {rest_level} {save4 - 100n + data_edge} {low_fourth}
+ {save4 + 200n} {low_fourth} {save4 + 200n + data_edge} {rest_level}
+ {save5 - 100n} {rest_level} {save5 - 100n + data_edge} {low_first}
+ {save5 + 200n} {low_first} {save5 + 200n + data_edge} {rest_level})
Rdata source node 1k
.ends data_drive

xd_code9 code_in_n_9 data_drive first=1 third=0 fourth=1 late_bit=1
xd_code8 code_in_n_8 data_drive first=0 third=1 fourth=1 late_bit=0
xd_code7 code_in_n_7 data_drive first=1 third=1 fourth=0 late_bit=1
xd_code6 code_in_n_6 data_drive first=1 third=0 fourth=1 late_bit=0
xd_code5 code_in_n_5 data_drive first=0 third=1 fourth=0 late_bit=1
xd_code4 code_in_n_4 data_drive first=0 third=0 fourth=1 late_bit=1
xd_code3 code_in_n_3 data_drive first=1 third=0 fourth=1 late_bit=0
xd_code2 code_in_n_2 data_drive first=1 third=1 fourth=0 late_bit=1
xd_code1 code_in_n_1 data_drive first=1 third=0 fourth=0 late_bit=0
xd_code0 code_in_n_0 data_drive first=0 third=1 fourth=0 late_bit=1
xd_sum5 sum_in_n_5 data_drive first=0 third=1 fourth=0 late_bit=0
xd_sum4 sum_in_n_4 data_drive first=1 third=1 fourth=0 late_bit=1
xd_sum3 sum_in_n_3 data_drive first=1 third=0 fourth=1 late_bit=0
xd_sum2 sum_in_n_2 data_drive first=0 third=0 fourth=1 late_bit=0
xd_sum1 sum_in_n_1 data_drive first=1 third=0 fourth=1 late_bit=1
xd_sum0 sum_in_n_0 data_drive first=0 third=1 fourth=0 late_bit=0
xd_sign sign_in_n data_drive first=1 third=1 fourth=0 late_bit=0
xd_pending pending_in_n data_drive first=0 third=1 fourth=0 late_bit=1
xd_outcome1 outcome_in_n_1 data_drive first=1 third=1 fourth=1 late_bit=0
xd_outcome0 outcome_in_n_0 data_drive first=0 third=1 fourth=0 late_bit=1
* wake_set_n never changes late, because a stale low in the first part of save sets wake.
xd_wake wake_set_n data_drive first=1 third=1 fourth=1 late_bit=0

* BLOCK
xkeep code_in_n_9 code_in_n_8 code_in_n_7 code_in_n_6 code_in_n_5 code_in_n_4 code_in_n_3
+ code_in_n_2 code_in_n_1 code_in_n_0 sum_in_n_5 sum_in_n_4 sum_in_n_3 sum_in_n_2 sum_in_n_1 sum_in_n_0
+ sign_in_n pending_in_n outcome_in_n_1 outcome_in_n_0 wake_set_n save rst_n ack rest
+ code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 sum_5 sum_4 sum_3 sum_2 sum_1
+ sum_0 sign pending outcome_1 outcome_0 wake done overrun vdd 0 keep

* LOADS
* Every kept value also drives a restore input of the logic, a kit inverter here, through a probe
* of the current that the input's gate draws.
.subckt restore_load node pin=0 wire=5f
Cpin node 0 {pin}
XCW node 0 cparasitic c={wire}
Vprobe node gate 0
Xrestore restored gate vdd_cells 0 sg13g2_inv_1
.ends restore_load

.subckt pin_load node
Cpin node 0 20f
XCW node 0 cparasitic c=5f
.ends pin_load

xl_code9 code_9 restore_load pin=20f wire=8f
xl_code8 code_8 restore_load pin=20f wire=8f
xl_code7 code_7 restore_load pin=20f wire=8f
xl_code6 code_6 restore_load pin=20f wire=8f
xl_code5 code_5 restore_load pin=20f wire=8f
xl_code4 code_4 restore_load pin=20f wire=8f
xl_code3 code_3 restore_load pin=20f wire=8f
xl_code2 code_2 restore_load pin=20f wire=8f
xl_code1 code_1 restore_load pin=20f wire=8f
xl_code0 code_0 restore_load pin=20f wire=8f
xl_sum5 sum_5 restore_load
xl_sum4 sum_4 restore_load
xl_sum3 sum_3 restore_load
xl_sum2 sum_2 restore_load
xl_sum1 sum_1 restore_load
xl_sum0 sum_0 restore_load
xl_sign sign restore_load
xl_pending pending restore_load
xl_outcome1 outcome_1 restore_load
xl_outcome0 outcome_0 restore_load
xl_wake wake pin_load
xl_done done pin_load
xl_overrun overrun pin_load
XCWsave save 0 cparasitic c=5f
XCWrst rst_n 0 cparasitic c=5f
XCWack ack 0 cparasitic c=5f
XCWrest rest 0 cparasitic c=5f

.csparam supply={vdd} scan={scan} reset_end={reset_end}
.csparam save1={save1} save2={save2} save3={save3} save4={save4} save5={save5}
.csparam hold1_end={hold1_end} hold2_end={hold2_end} ack1={ack1} reset2={reset2} stop={stop}

.control
* The step may grow to 20 us while the bank holds, and every source corner sets a breakpoint.
tran 0.1n $&stop 0 20u

set figures = ( hold_errors reset_errors ack_errors write_errors write_ns bit_write_ns sleep_nw restore_nw own_nw leakage_per_bit_pw hold_droop_mv )
let reached = time[length(time) - 1]
if reached < stop - 100n
  foreach figure $figures
    echo "$figure = failed: the run ended early"
  end
  quit 1
end

let high = 0.9*supply
let low = 0.1*supply
let half = supply/2

* OUTPUT STATES
* Order: code_9 to code_0, sum_5 to sum_0, sign, pending, outcome_1, outcome_0, wake, done, overrun.
set outputs = ( code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 sum_5 sum_4 sum_3 sum_2 sum_1 sum_0 sign pending outcome_1 outcome_0 wake done overrun )
set inputs = ( code_in_n_9 code_in_n_8 code_in_n_7 code_in_n_6 code_in_n_5 code_in_n_4 code_in_n_3 code_in_n_2 code_in_n_1 code_in_n_0 sum_in_n_5 sum_in_n_4 sum_in_n_3 sum_in_n_2 sum_in_n_1 sum_in_n_0 sign_in_n pending_in_n outcome_in_n_1 outcome_in_n_0 wake_set_n save save )
compose state_0 values 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose state_1 values 1 0 1 1 0 0 1 1 1 0 0 1 1 0 1 0 1 0 1 0 1 1 0
compose state_2 values 1 0 1 1 0 0 1 1 1 0 0 1 1 0 1 0 1 0 1 0 0 1 0
compose state_3 values 0 1 0 0 1 1 0 0 0 1 1 0 0 1 0 1 0 1 0 1 0 0 0
compose state_4 values 0 1 1 0 1 0 0 1 0 1 1 1 0 0 0 1 1 1 1 1 0 0 1
compose state_5 values 0 1 1 0 1 0 0 1 0 1 1 1 0 0 0 1 1 1 1 1 0 0 0
compose state_6 values 1 1 0 1 0 1 1 0 0 0 0 0 1 1 1 0 0 0 1 0 1 0 0
compose state_7 values 1 1 0 1 0 1 1 0 0 0 0 0 1 1 1 0 0 0 1 0 1 1 0

* CHECKS
* State 0 is the reset state (code_9 and code_4 high), 1 the first write, 2 the same after ack,
* 3 its complement, 4 and 5 the third write with rest high and low, 6 and 7 the fourth with rest
* low and high. Kinds: 0 hold, 1 reset, 2 ack, 3 write.
let check_time = vector(16)
let check_time[0] = reset_end + 200n
let check_time[1] = save1 + 300n
let check_time[2] = hold1_end
let check_time[3] = ack1 + 150n
let check_time[4] = ack1 + 500n
let check_time[5] = save2 + 300n
let check_time[6] = hold2_end
let check_time[7] = reset2 + 150n
let check_time[8] = reset2 + 500n
let check_time[9] = save3 + 50n
let check_time[10] = save3 + 300n
let check_time[11] = save3 + 600n
let check_time[12] = save4 + 200n
let check_time[13] = save4 + 600n
let check_time[14] = save5 + 50n
let check_time[15] = save5 + 500n
compose check_state values 0 1 1 2 2 3 3 0 0 4 4 5 6 7 0 0
compose check_kind values 1 3 0 2 2 3 0 1 1 2 2 3 3 3 1 1

let point = vector(length(time))
let hold_errors = 0
let reset_errors = 0
let ack_errors = 0
let write_errors = 0
let hold_margin = low
let check = 0
while check < 16
  let at = check_time[$&check]
  let state = check_state[$&check]
  let kind = check_kind[$&check]
  set state_name = "$&state"
  let expected = state_$state_name
  let at_point = vecmax(point * (time le at))
  let bit = 0
  foreach name $outputs
    let trace = v($name)
    let level = trace[$&at_point]
    let want = expected[$&bit]
    let wrong = 0
    if want = 1
      let margin = level - high
    else
      let margin = low - level
    end
    if margin < 0
      let wrong = 1
      echo "error: $name reads $&level V at $&at s in check $&check"
    end
    if kind = 0
      let hold_errors = hold_errors + wrong
      if margin < hold_margin
        let hold_margin = margin
      end
    end
    if kind = 1
      let reset_errors = reset_errors + wrong
    end
    if kind = 2
      let ack_errors = ack_errors + wrong
    end
    if kind > 2
      let write_errors = write_errors + wrong
    end
    let bit = bit + 1
  end
  let check = check + 1
end

* WRITE TIMES
* Writes 1, 2 and 4 end in states 1, 3 and 6. An output has settled once it stays within 10 %
* of its final rail, and its input once that input does. A bit is timed from the later of its
* input settling and save crossing vdd/2; done and overrun count for write_ns alone.
let missing = 0
let write_ns = 0
let bit_write_ns = 0
set slowest = none
let slowest_write = 0
let write_start = vector(3)
let write_start[0] = save1
let write_start[1] = save2
let write_start[2] = save4
compose write_state values 1 3 6
let write = 0
while write < 3
  let start = write_start[$&write]
  let finish = start + 150n
  let final_state = write_state[$&write]
  set state_name = "$&final_state"
  let expected = state_$state_name
  let window = (time ge start) * (time le finish)
  let rising = (time ge start) * (time le start + 20n)
  let save_low = vecmax(point * (v(save) lt half) * rising)
  let rise = start
  if time[$&save_low] < start or time[$&save_low] > start + 5n
    echo "error: save did not rise at write $&write"
    let missing = missing + 1
  else
    let save_high = save_low + 1
    let trace = v(save)
    let fraction = (half - trace[$&save_low])/(trace[$&save_high] - trace[$&save_low])
    let rise = time[$&save_low] + fraction*(time[$&save_high] - time[$&save_low])
  end
  let bit = 0
  foreach name $outputs
    let want = expected[$&bit]
    if want = 1
      let wrong = v($name) lt high
    else
      let wrong = v($name) gt low
    end
    let last_wrong = vecmax(point * wrong * window)
    let settled = rise
    if time[$&last_wrong] > finish - 1n
      echo "error: $name had not settled 150 ns after save rose at write $&write"
      let missing = missing + 1
    end
    if time[$&last_wrong] > rise
      let trace = v($name)
      let next = last_wrong + 1
      let threshold = low
      if want = 1
        let threshold = high
      end
      let step = time[$&next] - time[$&last_wrong]
      let fraction = (threshold - trace[$&last_wrong])/(trace[$&next] - trace[$&last_wrong])
      let settled = time[$&last_wrong] + fraction*step
    end
    let ready = rise
    if bit < 21
      let input_want = 1 - want
      let word = bit + 1
      set input_name = $inputs[$&word]
      if input_want = 1
        let input_wrong = v($input_name) lt high
      else
        let input_wrong = v($input_name) gt low
      end
      let input_last = vecmax(point * input_wrong * window)
      if time[$&input_last] > ready
        let ready = time[$&input_last]
      end
    end
    let from_save = (settled - rise)*1e9
    let from_input = (settled - ready)*1e9
    if from_save > write_ns
      let write_ns = from_save
      set slowest = $name
      let slowest_write = write + 1
    end
    if bit < 21 and from_input > bit_write_ns
      let bit_write_ns = from_input
    end
    let bit = bit + 1
  end
  let write = write + 1
end

* SLEEP CURRENT
* The last 5 ms of each hold, the first pattern and its complement, up to 1 us before the hold
* ends, because a time substituted into a command keeps six digits. The larger is kept. A high
* output also feeds the gate leakage of its restore input from the block's supply, which is
* read from the probes at the end of the same hold and given apart. Power is the current times
* 1.2 V at every corner, and leakage_per_bit_pw is the block's own share over its 21 bits.
let hold1_start = hold1_end - 5m
let hold1_stop = hold1_end - 1u
let hold2_start = hold2_end - 5m
let hold2_stop = hold2_end - 1u
let sleep_first_a = 1
let sleep_second_a = 1
meas tran sleep_first_a avg i(vkeep) from=$&hold1_start to=$&hold1_stop
meas tran sleep_second_a avg i(vkeep) from=$&hold2_start to=$&hold2_stop
if sleep_first_a > 0 or sleep_second_a > 0
  echo "error: no sleep current"
  let missing = missing + 1
end
let restore_first = 0
let restore_second = 0
let end_first = vecmax(point * (time le hold1_end))
let end_second = vecmax(point * (time le hold2_end))
set probes = ( v.xl_code9.vprobe v.xl_code8.vprobe v.xl_code7.vprobe v.xl_code6.vprobe v.xl_code5.vprobe v.xl_code4.vprobe v.xl_code3.vprobe v.xl_code2.vprobe v.xl_code1.vprobe v.xl_code0.vprobe v.xl_sum5.vprobe v.xl_sum4.vprobe v.xl_sum3.vprobe v.xl_sum2.vprobe v.xl_sum1.vprobe v.xl_sum0.vprobe v.xl_sign.vprobe v.xl_pending.vprobe v.xl_outcome1.vprobe v.xl_outcome0.vprobe )
foreach name $probes
  let probe = i($name)
  if probe[$&end_first] > 0
    let restore_first = restore_first + probe[$&end_first]
  end
  if probe[$&end_second] > 0
    let restore_second = restore_second + probe[$&end_second]
  end
end
let sleep_first_nw = -sleep_first_a*1.2*1e9
let sleep_second_nw = -sleep_second_a*1.2*1e9
let own_first_nw = sleep_first_nw - restore_first*1.2*1e9
let own_second_nw = sleep_second_nw - restore_second*1.2*1e9
let sleep_nw = sleep_first_nw
let restore_nw = restore_first*1.2*1e9
if sleep_second_nw > sleep_nw
  let sleep_nw = sleep_second_nw
  let restore_nw = restore_second*1.2*1e9
end
let own_nw = own_first_nw
if own_second_nw > own_nw
  let own_nw = own_second_nw
end
let leakage_per_bit_pw = own_nw*1e3/21
let hold_droop_mv = (low - hold_margin)*1e3

if missing > 0
  foreach figure $figures
    echo "$figure = failed: $&missing events missing"
  end
  quit 1
end

echo "slowest output: $slowest in write $&slowest_write"
echo "hold_errors = $&hold_errors"
echo "reset_errors = $&reset_errors"
echo "ack_errors = $&ack_errors"
echo "write_errors = $&write_errors"
echo "write_ns = $&write_ns"
echo "bit_write_ns = $&bit_write_ns"
echo "sleep_nw = $&sleep_nw"
echo "restore_nw = $&restore_nw"
echo "own_nw = $&own_nw"
echo "leakage_per_bit_pw = $&leakage_per_bit_pw"
echo "hold_droop_mv = $&hold_droop_mv"
.endc

.end
