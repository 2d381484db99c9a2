* gumsleep trim dither between codes 63 and 64 from gs_trim_hold in Icarus, clocked by CLK
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

* gs_trim_hold in its bench-top module, compiled by make dither
* in_low equals in_high, so CLK never reads as unknown: Icarus takes 0 to x and x to 1 as two
* rises and would count each CLK rise twice.
Aclk [clk] [clk_logic] clk_bridge
.model clk_bridge adc_bridge in_low={vddl/2} in_high={vddl/2}

* The output delay of 60 ns exceeds the 50 ns step cap, so d_cosim always hands an output on
* within the step that made it. With the default 1 ns it cut steps back to the output instead,
* ngspice sometimes went back further than Icarus had run, and the shim stopped the run with
* "time reversal in Icarus Shim VPI" (ss_cold, at a load).
Ahold [clk_logic] [held6 held5 held4 held3 held2 held1 held0 window_logic finish_logic] trim_hold
.model trim_hold d_cosim simulation="ivlng" delay=60n sim_args=["$ROOT/build/dither/dither_top.vvp"]
Aout [held6 held5 held4 held3 held2 held1 held0 window_logic finish_logic] [code6 code5 code4 code3 code2 code1 code0 window finish] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(window) v(finish) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit. xtrtol keeps
* the 7 of the other whole-circuit benches, so this bench's step control is theirs.
set xtrtol=7

let supply = @vvddl[pwl]
let level = supply[3]
let half = level / 2
let cap = @vstepcap[dc]

* code of the static sources of pins.inc
let applied = vector(7)
foreach bit 6 5 4 3 2 1 0
  let applied[$bit] = @vtrim{$bit}[dc] gt half
end

* The pin drivers of pins.inc take their inputs from grounded sources, which a deck can alter
* but not replace. So the run stops at each edge of gs_trim_hold's output bits and ramps the
* sources to the new bits over 100 ns, two steps of the 50 ns cap, since an edge altered into
* a running transient gets no breakpoint.
* The first stop comes at 1 us, with the supplies up and CLK still. A first stop at a CLK rise
* paused the run with the ADC bridge's event pending, and at ss_cold the resumed run went back
* behind the time Icarus had reached ("time reversal in Icarus Shim VPI").
let end_time = 2m
stop when time gt 1u
tran 50n $&end_time 0 $&cap
let finished = 0
while finished eq 0
  let now = time[length(time) - 1]
  if now ge end_time
    echo "Error: the run reached $&end_time s before gs_trim_hold finished"
    break
  end
  let ramped = now + 100n
  foreach bit 6 5 4 3 2 1 0
    let held = v(code$bit)
    let new = held[length(held) - 1] gt half
    if new ne applied[$bit]
      let from = level * applied[$bit]
      let to = level * new
      alter @vtrim{$bit}[pwl] = [ 0 $&from $&now $&from $&ramped $&to ]
      let applied[$bit] = new
    end
  end

  delete all
  stop when v(finish) gt $&half
  foreach bit 6 5 4 3 2 1 0
    if applied[$bit]
      stop when v(code$bit) lt $&half
    else
      stop when v(code$bit) gt $&half
    end
  end
  resume
  let flag = v(finish)
  let finished = flag[length(flag) - 1] gt half
end
delete all

wrdata dither.txt v(clk) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(window)
.endc
.end
