phase generator timing

.param vdd=1.8

vsup vdd 0 {vdd}
vbody body 0 {vdd}
vmid mid 0 0.6

* 2 GHz, slot 15 of the start frame opens at 215 ps and slot 0 at 465 ps
vclkp clkp_source 0 pulse({vdd} 0 200p 30p 30p 220p 500p)
vclkn clkn_source 0 pulse(0 {vdd} 200p 30p 30p 220p 500p)
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

xdut vdd 0 clkp clkn phi_ip phi_qn phi_in phi_qp dump read reset frame phase_generator

* adc clock pin, 20 fF of adc input and 10 fF of estimated wiring
cframe frame 0 30f

* state of slot 14, to match clkp high at time zero
.ic v(xdut.q1)={vdd} v(xdut.q2)={vdd} v(xdut.m1)={vdd} v(xdut.s1)={vdd} v(xdut.m2)=0 v(xdut.s2)=0
.ic v(xdut.readm)=0 v(xdut.resetq)={vdd}

* switch gates, 0.6 V on their sources and drains
xlip1 mid phi_ip mid 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xlip2 mid phi_ip mid 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xlqn1 mid phi_qn mid 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xlqn2 mid phi_qn mid 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xlin1 mid phi_in mid 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xlin2 mid phi_in mid 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xlqp1 mid phi_qp mid 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xlqp2 mid phi_qp mid 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xldumpa mid dump mid 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldumpb mid dump mid 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldumpc mid dump mid 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldumpd mid dump mid 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwip phi_ip 0 20f
cwqn phi_qn 0 20f
cwin phi_in 0 20f
cwqp phi_qp 0 20f
cwdump dump 0 20f

* read: four transmission gate nmos (w=32) and the local inverter
xlrd1 mid read mid 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrd2 mid read mid 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrd3 mid read mid 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrd4 mid read mid 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrdn mid read mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlrdp mid read mid body sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwrd read 0 30f

* reset: eight lvt nmos (w=32), two on each leg
xlrs1 mid reset mid 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrs2 mid reset mid 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrs3 mid reset mid 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrs4 mid reset mid 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrs5 mid reset mid 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrs6 mid reset mid 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrs7 mid reset mid 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlrs8 mid reset mid 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
cwrs reset 0 30f

.control
set num_threads=1
save v(vdd) i(vsup) v(clkp) v(clkn) v(phi_ip) v(phi_qn) v(phi_in) v(phi_qp) v(dump) v(read) v(reset) v(frame)
save v(xdut.ckpb) v(xdut.cknb) v(xdut.te1) v(xdut.te2) v(xdut.hold) v(xdut.readd) v(xdut.resetd)
save v(xdut.gipb) v(xdut.ginb) v(xdut.gqnb) v(xdut.gqpb) v(xdut.e1b) v(xdut.e2b)
tran 1p 17n 0 2p

let slot = 250p
let start = 465p
let cycle = 16*slot
let supply = mean(v(vdd))
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let bad = 0

* timing in frame 2
let first = start + 2*cycle

* gaps, falling window to rising window at the start of slots 0 to 8
set falling = ( dump phi_ip phi_qn phi_in phi_qp phi_ip phi_qn phi_in phi_qp )
set rising = ( phi_ip phi_qn phi_in phi_qp phi_ip phi_qn phi_in phi_qp dump )
let gaps = vector(9)
foreach n 1 2 3 4 5 6 7 8 9
  let edge = first + ($n - 1)*slot
  let gap = 1
  meas tran gap trig v($falling[$n]) val=$&half fall=1 td=$&edge targ v($rising[$n]) val=$&half rise=1 td=$&edge
  let bad = bad + (gap eq 1)
  let gaps[$n - 1] = gap
end

* window widths and edges of the eight windows
set window = ( phi_ip phi_qn phi_in phi_qp phi_ip phi_qn phi_in phi_qp )
let widths = vector(8)
let edges = vector(18)
foreach n 1 2 3 4 5 6 7 8
  let edge = first + ($n - 1)*slot
  let width = 1
  meas tran width trig v($window[$n]) val=$&half rise=1 td=$&edge targ v($window[$n]) val=$&half fall=1 td=$&edge
  let bad = bad + (width eq 1)
  let widths[$n - 1] = width
  let rise = 1
  meas tran rise trig v($window[$n]) val=$&low rise=1 td=$&edge targ v($window[$n]) val=$&high rise=1 td=$&edge
  let bad = bad + (rise eq 1)
  let edges[2*$n - 2] = rise
  let fall = 1
  meas tran fall trig v($window[$n]) val=$&high fall=1 td=$&edge targ v($window[$n]) val=$&low fall=1 td=$&edge
  let bad = bad + (fall eq 1)
  let edges[2*$n - 1] = fall
end
let edge = first + 8*slot
let rise = 1
meas tran rise trig v(dump) val=$&low rise=1 td=$&edge targ v(dump) val=$&high rise=1 td=$&edge
let bad = bad + (rise eq 1)
let edges[16] = rise
let edge = first + 16*slot
let fall = 1
meas tran fall trig v(dump) val=$&high fall=1 td=$&edge targ v(dump) val=$&low fall=1 td=$&edge
let bad = bad + (fall eq 1)
let edges[17] = fall

* enables against the clock edges at their gates, transitions fall in odd slots for ckpb, even for cknb
* read and reset sample their inputs on clkp and clkn rising at the pins, and hold must change while te1 or te2 is high
set enable = ( gipb gipb gipb gipb ginb ginb ginb ginb gqnb gqnb gqnb gqnb gqpb gqpb gqpb gqpb e1b e1b e2b e2b readd readd resetd resetd hold hold )
set clock = ( xdut.ckpb xdut.ckpb xdut.ckpb xdut.ckpb xdut.ckpb xdut.ckpb xdut.ckpb xdut.ckpb xdut.cknb xdut.cknb xdut.cknb xdut.cknb xdut.cknb xdut.cknb xdut.cknb xdut.cknb xdut.ckpb xdut.ckpb xdut.cknb xdut.cknb clkp clkp clkn clkn xdut.te1 xdut.te2 )
set moves = ( 1 3 5 15 1 3 5 7 0 2 4 6 2 4 6 8 7 9 14 16 8 10 11 13 8 15 )
set sense = ( cross cross cross cross cross cross cross cross cross cross cross cross cross cross cross cross cross cross cross cross rise rise rise rise cross cross )
let margins = vector(26)
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let edge = first + $moves[$n]*slot - 20p
  let next = edge + slot
  let before = 1
  meas tran before trig v($clock[$n]) val=$&half $sense[$n]=1 td=$&edge targ v(xdut.$enable[$n]) val=$&half cross=1 td=$&edge
  let bad = bad + (before eq 1)
  let after = 1
  meas tran after trig v(xdut.$enable[$n]) val=$&half cross=1 td=$&edge targ v($clock[$n]) val=$&half $sense[$n]=1 td=$&next
  let bad = bad + (after eq 1)
  let margins[$n - 1] = min(before, after)
end

* read and reset against each other and the windows around them
let edge = first + 8*slot
let last = 1
meas tran last trig v(phi_qp) val=$&half fall=1 td=$&edge targ v(read) val=$&half rise=1 td=$&edge
let bad = bad + (last eq 1)
let between = 1
meas tran between trig v(read) val=$&half fall=1 td=$&edge targ v(reset) val=$&half rise=1 td=$&edge
let bad = bad + (between eq 1)
let next = first + cycle
let ahead = 1
meas tran ahead trig v(reset) val=$&half fall=1 td=$&edge targ v(phi_ip) val=$&half rise=1 td=$&next
let bad = bad + (ahead eq 1)

* read and reset edges
set pulse = ( read reset )
set opens = ( 10 13 )
let pulse_edges = vector(4)
foreach n 1 2
  let edge = first + $opens[$n]*slot - slot
  let rise = 1
  meas tran rise trig v($pulse[$n]) val=$&low rise=1 td=$&edge targ v($pulse[$n]) val=$&high rise=1 td=$&edge
  let bad = bad + (rise eq 1)
  let pulse_edges[2*$n - 2] = rise
  let fall = 1
  meas tran fall trig v($pulse[$n]) val=$&high fall=1 td=$&edge targ v($pulse[$n]) val=$&low fall=1 td=$&edge
  let bad = bad + (fall eq 1)
  let pulse_edges[2*$n - 1] = fall
end

* frame period from dump
let edge = first + 8*slot
let next = edge + cycle
let period = 1
meas tran period trig v(dump) val=$&half rise=1 td=$&edge targ v(dump) val=$&half rise=1 td=$&next
let bad = bad + (period eq 1)

* adc clock: rising edge against the end of slot 15 at the pins and against the read that it samples
let edge = first + 15*slot
let next = first + cycle
let frame_rise = 1
meas tran frame_rise trig v(clkp) val=$&half rise=1 td=$&edge targ v(frame) val=$&half rise=1 td=$&edge
let bad = bad + (frame_rise eq 1)
let frame_edge = 1
meas tran frame_edge trig v(frame) val=$&low rise=1 td=$&edge targ v(frame) val=$&high rise=1 td=$&edge
let bad = bad + (frame_edge eq 1)
let frame_high = 1
meas tran frame_high trig v(frame) val=$&half rise=1 td=$&edge targ v(frame) val=$&half fall=1 td=$&edge
let bad = bad + (frame_high eq 1)
let edge = first + 8*slot
let after_read = 1
meas tran after_read trig v(read) val=$&half fall=1 td=$&edge targ v(frame) val=$&half rise=1 td=$&edge
let bad = bad + (after_read eq 1)
let before_read = 1
meas tran before_read trig v(frame) val=$&half rise=1 td=$&edge targ v(read) val=$&half rise=1 td=$&next
let bad = bad + (before_read eq 1)

* clock to phi_ip
let edge = first
let delay = 1
meas tran delay trig v(clkp) val=$&half rise=1 td=$&edge targ v(phi_ip) val=$&half rise=1 td=$&edge
let bad = bad + (delay eq 1)

* supply over frames 1 to 3
let begin = start + cycle
let end = start + 4*cycle
let current = 1
meas tran current avg i(vsup) from=$&begin to=$&end
let bad = bad + (current eq 1)

* delay of every output behind its first slot in frame 1
set output = ( phi_ip phi_qn phi_in phi_qp dump read reset frame )
set opens = ( 0 1 2 3 8 10 13 16 )
let delays = vector(8)
foreach n 1 2 3 4 5 6 7 8
  let edge = start + cycle + $opens[$n]*slot
  let lag = 1
  meas tran lag when v($output[$n])=$&half rise=1 td=$&edge
  let bad = bad + (lag eq 1)
  let delays[$n - 1] = lag - edge
end
let late = (delays[0] le 0) + (delays[0] ge 2*slot)
foreach n 2 3 4 5
  let late = late + (abs(delays[$n - 1] - delays[0]) ge slot/2)
end
foreach n 6 7 8
  let late = late + (delays[$n - 1] - delays[0] le -slot/2) + (delays[$n - 1] - delays[0] ge slot)
end

if bad gt 0
  echo phase_timing: $&bad measurements found no edge, no figures printed
  quit 1
end

let gap_min_ps = 1e12*vecmin(gaps)
let gap_max_ps = 1e12*vecmax(gaps)
let width_mismatch_ps = 1e12*(vecmax(widths) - vecmin(widths))
let width_ps = 1e12*mean(widths)
let edge_max_ps = 1e12*vecmax(edges)
let enable_margin_ps = 1e12*vecmin(margins)
let sep_min_ps = 1e12*min(last, min(between, ahead))
let pulse_edge_ps = 1e12*vecmax(pulse_edges)
let frame_ns = 1e9*period
let frame_rise_ps = 1e12*frame_rise
let frame_edge_ps = 1e12*frame_edge
let frame_duty = frame_high/period
let frame_read_ps = 1e12*min(after_read, before_read)
let delay_ps = 1e12*delay
let power_mw = -1e3*current*supply
print gap_min_ps gap_max_ps width_mismatch_ps width_ps edge_max_ps enable_margin_ps
print sep_min_ps pulse_edge_ps frame_ns frame_rise_ps frame_edge_ps frame_duty frame_read_ps delay_ps power_mw

* sequence of every frame from the start, sampled mid-slot behind each output
set transient = $curplot
linearize v(phi_ip) v(phi_qn) v(phi_in) v(phi_qp) v(dump) v(read) v(reset) v(frame)
let slot = {$transient}.slot
let start = {$transient}.start
let half = {$transient}.half
let delays = {$transient}.delays
let step = time[1] - time[0]
let errors = {$transient}.late
let expected = vector(16)
foreach n 1 2 3 4 5 6 7 8
  let expected = 0*expected
  if $n le 4
    let expected[$n - 1] = 1
    let expected[$n + 3] = 1
  end
  if $n eq 5
    let expected[8] = 1
    let expected[9] = 1
    let expected[10] = 1
    let expected[11] = 1
    let expected[12] = 1
    let expected[13] = 1
    let expected[14] = 1
    let expected[15] = 1
  end
  if $n eq 6
    let expected[10] = 1
    let expected[11] = 1
  end
  if $n eq 7
    let expected[13] = 1
    let expected[14] = 1
  end
  if $n eq 8
    let expected[0] = 1
    let expected[1] = 1
    let expected[2] = 1
    let expected[3] = 1
    let expected[4] = 1
    let expected[5] = 1
    let expected[6] = 1
    let expected[7] = 1
  end
  let k = 0
  repeat 64
    let at = start + k*slot + delays[$n - 1] + slot/2
    let index = floor(at/step + 0.5)
    let level = v($output[$n])[index] gt half
    let errors = errors + (level ne expected[k % 16])
    let k = k + 1
  end
end
let sequence_errors = errors
print sequence_errors
.endc
.end
