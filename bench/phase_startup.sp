phase generator start-up from a supply ramp

.param vdd=1.8

* supply ramps from 0 in 20 ns, the clock runs at full swing from time zero
vsup vdd 0 pwl(0 0 20n {vdd})
vmid mid 0 0.6

vclkp clkp_source 0 pulse({vdd} 0 200p 30p 30p 220p 500p)
vclkn clkn_source 0 pulse(0 {vdd} 200p 30p 30p 220p 500p)
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

xdut vdd 0 clkp clkn phi_ip phi_qn phi_in phi_qp dump read reset frame phase_generator

* adc clock pin, 20 fF of adc input and 10 fF of estimated wiring
cframe frame 0 30f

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
xlrdp mid read mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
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
save v(vdd) v(phi_ip) v(phi_qn) v(phi_in) v(phi_qp) v(dump) v(read) v(reset) v(frame)
tran 2p 52n 0 2p

let slot = 250p
let cycle = 16*slot
let half = vecmax(v(vdd))/2
let bad = 0

* rising edges of frame, each one the start of a frame
let rises = 0*vector(20)
let count = 0
let n = 1
while n le 20
  let edge = -1
  meas tran edge when v(frame)=$&half rise=$&n
  if edge lt 0
    break
  end
  let rises[n - 1] = edge
  let count = n
  let n = n + 1
end

* delay of every output behind frame, from the last whole frame
set output = ( phi_ip phi_qn phi_in phi_qp dump read reset frame )
set opens = ( 0 1 2 3 8 10 13 0 )
let offsets = 0*vector(8)
let last = rises[count - 2]
foreach n 1 2 3 4 5 6 7 8
  let from = last + ($opens[$n] - 1)*slot
  let lag = -1
  meas tran lag when v($output[$n])=$&half rise=1 td=$&from
  let bad = bad + (lag lt 0)
  let offsets[$n - 1] = lag - last - $opens[$n]*slot
end
let bad = bad + (count lt 8)

if bad gt 0
  echo phase_startup: $&bad measurements found no edge, no figures printed
  quit 1
end

* every output mid-slot in every whole frame, against the plan of slots
set transient = $curplot
linearize v(phi_ip) v(phi_qn) v(phi_in) v(phi_qp) v(dump) v(read) v(reset) v(frame)
let slot = {$transient}.slot
let cycle = {$transient}.cycle
let half = {$transient}.half
let rises = {$transient}.rises
let offsets = {$transient}.offsets
let count = {$transient}.count
let step = time[1] - time[0]
let errors = 0*vector(20)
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
  let f = 0
  while f lt count - 1
    let errors[f] = errors[f] + (abs(rises[f + 1] - rises[f] - cycle) ge slot/2)
    let k = 0
    repeat 16
      let at = rises[f] + offsets[$n - 1] + (k + 0.5)*slot
      let index = floor(at/step + 0.5)
      let level = v($output[$n])[index] gt half
      let errors[f] = errors[f] + (level ne expected[k])
      let k = k + 1
    end
    let f = f + 1
  end
end

* start-up ends at the first frame without an error, every later whole frame is counted
let first = -1
let f = 0
while f lt count - 1
  if errors[f] eq 0
    let first = f
    break
  end
  let f = f + 1
end
if first lt 0
  echo phase_startup: no frame without a sequence error, no figures printed
  quit 1
end
if count - 1 - first lt 5
  echo phase_startup: fewer than five whole frames after start-up, no figures printed
  quit 1
end
let startup_ns = 1e9*rises[first]
let startup_frames = count - 1 - first
let sum = 0
let f = first
while f lt count - 1
  let sum = sum + errors[f]
  let f = f + 1
end
let startup_sequence_errors = sum
print startup_ns startup_frames startup_sequence_errors
.endc
.end
