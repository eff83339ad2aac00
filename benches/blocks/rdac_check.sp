kimo_rdac block check: tree on-resistance, static error, settling, select-line load
* signoff adds the corner's models, temperature, vdd and vdd_logic, and the
* library's cells (cells.spice, schematics).

.include ../lib/supplies.sp

* supplies and references
Vdd2 vdd2 0 {vdd2}
Vrefh vrefh 0 {vdd2-0.2}
Vrefl vrefl 0 0.2

* code bits, rewritten by the control section
Vb0 b0 0 pwl(0 0 1 0)
Vbb0 bb0 0 pwl(0 {vdd2} 1 {vdd2})
Vb1 b1 0 pwl(0 0 1 0)
Vbb1 bb1 0 pwl(0 {vdd2} 1 {vdd2})
Vb2 b2 0 pwl(0 0 1 0)
Vbb2 bb2 0 pwl(0 {vdd2} 1 {vdd2})
Vb3 b3 0 pwl(0 0 1 0)
Vbb3 bb3 0 pwl(0 {vdd2} 1 {vdd2})
Vb4 b4 0 pwl(0 0 1 0)
Vbb4 bb4 0 pwl(0 {vdd2} 1 {vdd2})
Vb5 b5 0 pwl(0 0 1 0)
Vbb5 bb5 0 pwl(0 {vdd2} 1 {vdd2})
Vb6 b6 0 pwl(0 0 1 0)
Vbb6 bb6 0 pwl(0 {vdd2} 1 {vdd2})
Vb7 b7 0 pwl(0 0 1 0)
Vbb7 bb7 0 pwl(0 {vdd2} 1 {vdd2})

* buffer input gate with its wiring, and the on-resistance probe
Cload tap 0 0.2p
Itest 0 tap dc 0 ac 1

* quiet transient start
.options noinit

Xdac vrefh vrefl b0 bb0 b1 bb1 b2 bb2 b3 bb3 b4 bb4 b5 bb5 b6 bb6 b7 bb7 tap vdd2 0 kimo_rdac

.control
* operating-point time of the whole DAC, code 0
op
echo op_time_one:
rusage time
repeat 4
  op
end
echo op_time_five:
rusage time

let supply = v(vdd2)
let vrh = v(vrefh)
let vrl = v(vrefl)
let lsb = (vrh - vrl)/255
let rstring = (vrh - vrl)/abs(i(vrefh))
set vdv = "$&supply"
set vrlv = "$&vrl"
set lsbv = "$&lsb"
set rsv = "$&rstring"
echo corner_vdd2_v = $vdv
let rskohm = rstring/1e3
echo string_resistance_kohm = "$&rskohm"
destroy all

* Each job is from*1000+to. Equal codes give an operating point, unequal
* codes a step at t0 with 2 ns edges.
set t0v = 10e-9
set statics = ( 0 1001 64064 127127 128128 180180 254254 255255 )
set steps = ( 255 255000 127128 180 255128 )
set errmaxv = 0
set settlemaxv = 0
set worst = none

foreach job $statics $steps
  let ca = floor($job/1000)
  let cb = $job - 1000*ca
  set cav = "$&ca"
  set cbv = "$&cb"
  let k = 0
  while k < 8
    let ba = $vdv*(floor(ca/(2^k)) - 2*floor(ca/(2^(k+1))))
    let bf = $vdv*(floor(cb/(2^k)) - 2*floor(cb/(2^(k+1))))
    let pw = vector(8)
    let pw[1] = ba
    let pw[2] = $t0v
    let pw[3] = ba
    let pw[4] = $t0v + 2e-9
    let pw[5] = bf
    let pw[6] = 1
    let pw[7] = bf
    let pwb = $vdv - pw
    let pwb[0] = 0
    let pwb[2] = pw[2]
    let pwb[4] = pw[4]
    let pwb[6] = pw[6]
    set kk = "$&k"
    set dev = @vb{$kk}[pwl]
    alter $dev = pw
    set dev = @vbb{$kk}[pwl]
    alter $dev = pwb
    let k = k + 1
  end

  if $cav = $cbv
    * static error, no load current
    op
    let ideal = $vrlv + $cbv*$lsbv
    let err = (v(tap) - ideal)/$lsbv
    let ae = abs(err)
    echo static code $cbv error_lsb $&err
    if ae > $errmaxv
      set errmaxv = "$&ae"
    end
    destroy all
    * tree on-resistance, with the string Thevenin resistance of equal units removed
    if $cbv = 0 | $cbv = 128 | $cbv = 180 | $cbv = 255
      ac lin 1 1 1
      let ztap = real(v(tap))
      let rth = $rsv*$cbv*(255 - $cbv)/(255*255)
      let ron = (ztap - rth)/1e3
      echo ron code $cbv kohm $&ron
      destroy all
    end
  else
    * settling to 0.1 LSB of the ideal tap, from the start of the bit edges
    save tap vb0#branch vbb0#branch vb1#branch vbb1#branch vb2#branch vbb2#branch vb3#branch vbb3#branch vb4#branch vbb4#branch vb5#branch vbb5#branch vb6#branch vbb6#branch vb7#branch vbb7#branch
    tran 0.5n 350n 0 1n
    let ideal = $vrlv + $cbv*$lsbv
    let err = abs(v(tap) - ideal)
    let late = time*(err gt 0.1*$lsbv)
    let tset = (vecmax(late) - $t0v)/1e-9
    let eend = err[length(err) - 1]/$lsbv
    echo settle from $cav to $cbv ns $&tset end_error_lsb $&eend
    if eend > 0.1
      echo settle from $cav to $cbv NOT SETTLED within the run
    end
    if tset > $settlemaxv
      set settlemaxv = "$&tset"
      set worst = "$cav to $cbv"
    end
    * select-line load from the edge charge, in the step where every bit switches
    if $cav = 127
      let k = 0
      while k < 8
        set kk = "$&k"
        let qb = integ(vb{$kk}#branch)
        let qbb = integ(vbb{$kk}#branch)
        let cl = abs(qb[length(qb) - 1])/$vdv/1e-12
        let clb = abs(qbb[length(qbb) - 1])/$vdv/1e-12
        echo line_load bit $kk b_pf $&cl bb_pf $&clb
        let k = k + 1
      end
    end
    destroy all
  end
end

echo static_error_max_lsb = $errmaxv
echo settle_worst_ns = $settlemaxv from $worst
.endc
.end
