mutex resolution and decision offset with line drivers and grant loads

.param dtps=1
.param tedge=40p
.csparam vhalf={vdd/2}

* The default truncation tolerance (trtol=7) puts crossing times up to 0.9 ps off, so it is
* tightened here. The step is still set by the truncation error.
.option trtol=0.1

* SUPPLY
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 2
csupply vdd 0 20p

* START SIDE
* Input buffer, one stop-line stage driving the tap, and the next stage as its load.
vstart start_pin 0 pwl(0 0 200p 0 {200p+tedge} {vdd})
rstart start_pin start_in 500
xin_start start_in start_in_mid start0 vdd 0 input_buffer
xline_start start0 start_mid r1 vdd 0 line_buffer
xline_start_a start_mid r1 0 vdd vdd 0 unit_load
xline_start_b start_mid r1 0 vdd vdd 0 unit_load
cw_start_mid start_mid 0 0.5f
cw_start_out r1 0 2.5f
xnext_start r1 next_start_mid next_start vdd 0 line_buffer
xnext_start_a next_start_mid next_start 0 vdd vdd 0 unit_load
xnext_start_b next_start_mid next_start 0 vdd vdd 0 unit_load

* STOP SIDE
vstop stop_pin 0 pwl(0 0 {200p+dtps*1p} 0 {200p+dtps*1p+tedge} {vdd})
rstop stop_pin stop_in 500
xin_stop stop_in stop_in_mid stop0 vdd 0 input_buffer
xline_stop stop0 stop_mid r2 vdd 0 line_buffer
xline_stop_a stop_mid r2 0 vdd vdd 0 unit_load
xline_stop_b stop_mid r2 0 vdd vdd 0 unit_load
cw_stop_mid stop_mid 0 0.5f
cw_stop_out r2 0 2.5f
xnext_stop r2 next_stop_mid next_stop vdd 0 line_buffer
xnext_stop_a next_stop_mid next_stop 0 vdd vdd 0 unit_load
xnext_stop_b next_stop_mid next_stop 0 vdd vdd 0 unit_load

* MUTEX AND GRANT LOADS
xmutex r1 r2 g1 g2 vdd 0 mutex
cg1 g1 0 4f
cg2 g2 0 4f

.control
save r1 r2 g1 g2
let half = vhalf
set values = ( 10 3 1 0.3 0.1 0.05 )
set labels = ( "10" "3" "1" "0p3" "0p1" "0p05" )

* RESOLUTION, START FIRST
* Resolution runs from the winning request at the mutex pin to its grant. Every tran opens a new
* plot, so the counter is carried across runs in a shell variable.
let k = 1
foreach d $values
  alterparam dtps = $d
  reset
  tran 10p 2.5n
  meas tran t_request when v(r1)=$&half rise=1
  meas tran t_grant when v(g1)=$&half rise=1
  meas tran loser max v(g2)
  let resolve = (t_grant - t_request) * 1e12
  let glitch = loser * 1000
  echo "resolve_start_ps_$labels[$&k] = $&resolve"
  echo "glitch_start_mv_$labels[$&k] = $&glitch"
  if k = 1
    let points = length(time)
    echo "time_points = $&points"
  end
  let k = k + 1
  set k_next = "$&k"
  destroy all
  let k = $k_next
  let half = vhalf
end

* RESOLUTION, STOP FIRST
let k = 1
foreach d $values
  alterparam dtps = -$d
  reset
  tran 10p 2.5n
  meas tran t_request when v(r2)=$&half rise=1
  meas tran t_grant when v(g2)=$&half rise=1
  meas tran loser max v(g1)
  let resolve = (t_grant - t_request) * 1e12
  let glitch = loser * 1000
  echo "resolve_stop_ps_$labels[$&k] = $&resolve"
  echo "glitch_stop_mv_$labels[$&k] = $&glitch"
  let k = k + 1
  set k_next = "$&k"
  destroy all
  let k = $k_next
  let half = vhalf
end

* DECISION OFFSET
* Positive when the start request must lead to win.
set low = -2
set high = 2
let n = 0
while n < 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  set n_next = "$&n"
  alterparam dtps = $middle
  reset
  tran 10p 2.5n
  meas tran g1_end find v(g1) at=2.4n
  meas tran g2_end find v(g2) at=2.4n
  if g1_end > g2_end
    set high = $middle
  else
    set low = $middle
  end
  let n = $n_next + 1
end
let offset = ($low + $high) / 2
echo "offset_ps = $&offset"
.endc

.end
