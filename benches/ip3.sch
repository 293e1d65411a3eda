v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-tone IIP3 of the LNA} -300 -400 0 0 0.4 0.4 {}
T {Tones at 2.425 and 2.450 GHz, -40 to -55 dBm a tone; the post script reads the 40 ns window after 20 ns} -300 -360 0 0 0.25 0.25 {}
C {lna/lna.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 -20 0 0 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=iref}
C {vsource.sym} -200 -100 0 0 {name=VVDD value="\{vdd\}"}
C {lab_pin.sym} -200 -130 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -70 0 0 {name=l7 sig_type=std_logic lab=0}
C {isource.sym} -200 100 0 0 {name=IREF value="150u"}
C {lab_pin.sym} -200 70 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 130 0 0 {name=l9 sig_type=std_logic lab=iref}
C {vsource.sym} -400 0 0 0 {name=V1 value="dc 0 sin(0 \{amp\} 2.425e9)"}
C {lab_pin.sym} -400 -30 0 0 {name=l10 sig_type=std_logic lab=tone}
C {lab_pin.sym} -400 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -400 -100 0 0 {name=V2 value="dc 0 sin(0 \{amp\} 2.450e9)"}
C {lab_pin.sym} -400 -130 0 0 {name=l12 sig_type=std_logic lab=source}
C {lab_pin.sym} -400 -70 0 0 {name=l13 sig_type=std_logic lab=tone}
C {res.sym} -300 -50 0 0 {name=RS value="50"}
C {lab_pin.sym} -300 -80 0 0 {name=l14 sig_type=std_logic lab=source}
C {lab_pin.sym} -300 -20 0 0 {name=l15 sig_type=std_logic lab=in}
C {res.sym} 200 0 0 0 {name=RL value="50"}
C {lab_pin.sym} 200 -30 0 0 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 30 0 0 {name=l17 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -300 0 0 {name=control only_toplevel=false value=".include $ROOT/build/extracted/lna.coupling.spice
* available power a tone in dBm, and the open-circuit amplitude of each 50 ohm source
.param pin=-40
.param amp=\{sqrt(8*50*1e-3*10**(pin/10))\}
.control
* Runs a lower level only where the IM3 slope of the pair above misses 3 by more than 0.25, which is tighter
* than the post script's 0.3, so that the post script never lacks a level it needs.
set points = 0
foreach level 40 45 50 55
  alterparam pin = -$level
  reset
  tran 3.2p 60n 0 3.2p
  wrdata ip3_\{$level\}.txt v(out)
  let points = $points + length(time)
  set points = $&points

  * read IM3 and the floor over the window from 20 to 60 ns
  let window = (time ge 20n) and (time lt 60n)
  let im3 = -1000
  foreach freq 2.400e9 2.475e9
    let re = mean(window * v(out) * cos(2 * pi * $freq * time)) / mean(window)
    let im = mean(window * v(out) * sin(2 * pi * $freq * time)) / mean(window)
    let dbm = 10 * log10(4 * (re ^ 2 + im ^ 2) / 100 / 1e-3)
    if dbm gt im3
      let im3 = dbm
    end
  end
  let floor = -1000
  foreach freq 2.225e9 2.250e9 2.275e9 2.600e9 2.625e9 2.650e9
    let re = mean(window * v(out) * cos(2 * pi * $freq * time)) / mean(window)
    let im = mean(window * v(out) * sin(2 * pi * $freq * time)) / mean(window)
    let dbm = 10 * log10(4 * (re ^ 2 + im ^ 2) / 100 / 1e-3)
    if dbm gt floor
      let floor = dbm
    end
  end
  echo ip3 at -$level dBm a tone: IM3 $&im3 dBm and floor $&floor dBm after $points time points

  * stop where the pair's slope holds or IM3 is in the floor
  if $level gt 40
    let slope = ($upper - im3) / 5
    if (abs(slope - 3) le 0.25) or (im3 lt floor + 5)
      break
    end
  end
  set upper = $&im3

  * stop before a level that would pass the 60000 time points of a corner
  if $points + length(time) gt 60000
    echo ip3 stops: another level would pass 60000 time points
    break
  end
end
.endc"}
