* decision latch and write data window search

.control
save clk clock decision din wde xtiming.ck xtiming.pre xtiming.wl xtiming.rd xtiming.hrd xtiming.wr
+ xtiming.col0 xtiming.col1 ra0 ra1 ra2 ra3 xtiming.holdq0 xtiming.holdq1 xtiming.holdq2 xtiming.holdq3
+ xtiming.xgatedin.a_642_307# d0 d1 d2 d3

* Every vector that the loops carry is made before the first run, so that it lives in the
* constant plot and each run's plot sees the same one.
option noinit
let supply = @vvdd[dc]
let half = supply/2
let edge_a = 5e-9
let search = 0
let step = 0
let shift = 0
let source_delay = 0
let pass_side = 0
let fail_side = 0
let is_din = 0
let is_setup = 0
let passed = 0
let measured = 0
let offset_a = 0
let offset_b = 0
let clock_buffer_ns = 0
let valid = 1
let latch_setup_ns = 0
let latch_hold_ns = 0
let din_setup_ns = 0
let din_hold_ns = 0

* four searches: decision setup, decision hold, write data setup, write data hold
* The data moves at edge A one way and at edge B back, so both polarities are judged.
* A setup step passes when the new level is held, a hold step when the old one is.
while search lt 4
  let is_din = search ge 2
  let is_setup = (search eq 0) + (search eq 2)
  let pass_side = -1.5e-9*is_setup + 1.5e-9*(1 - is_setup)
  let fail_side = -pass_side

  * check both ends of the bracket, then halve it twelve times
  let step = -2
  while step lt 12
    if step eq -2
      let shift = pass_side
    end
    if step eq -1
      let shift = fail_side
    end
    if step ge 0
      let shift = (pass_side + fail_side)/2
    end

    * place the moving edge
    * The write data searches hold every decision at 1, so the clock gate passes both edges and
    * the write drive runs in both cycles.
    let source_delay = edge_a + shift
    if is_din eq 1
      alter @vdecision[pulse] = [ $&supply $&supply 5n 0.1n 0.1n 9.9n 100n ]
      alter @vdin[pulse] = [ 0 $&supply $&source_delay 0.1n 0.1n 9.9n 100n ]
    else
      alter @vdecision[pulse] = [ 0 $&supply $&source_delay 0.1n 0.1n 9.9n 100n ]
      alter @vdin[pulse] = [ 0 0 5n 0.1n 0.1n 9.9n 100n ]
    end
    tran 10p 20.5n

    * A measure that fails keeps its sentinel, which voids the search below.
    let clk_a = -1
    let clk_b = -1
    let clock_a = -1
    let close_a = -1
    let close_b = -1
    let data_a = -1
    let data_b = -1
    let open_a = -1
    let open_b = -1
    let lowest_a = -1e9
    let highest_a = -1e9
    let lowest_b = -1e9
    let highest_b = -1e9
    let entry_low_a = -1e9
    let entry_high_a = -1e9
    let entry_low_b = -1e9
    let entry_high_b = -1e9

    * edges of this run
    meas tran clk_a when v(clk)=$&half rise=1
    meas tran clk_b when v(clk)=$&half rise=2
    meas tran clock_a when v(clock)=$&half rise=1
    meas tran close_a when v(clk)=$&half fall=1
    meas tran close_b when v(clk)=$&half fall=2

    * levels held from the start of the pulses (decisions) or of the write drive (data)
    * to the fall of CLK
    if is_din eq 1
      meas tran data_a when v(din)=$&half rise=1
      meas tran data_b when v(din)=$&half fall=1
      meas tran open_a when v(wde)=$&half rise=1
      meas tran open_b when v(wde)=$&half rise=2
      let low_0 = v(d0)
      let low_1 = (v(d1) lt low_0)*v(d1) + (v(d1) ge low_0)*low_0
      let low_2 = (v(d2) lt low_1)*v(d2) + (v(d2) ge low_1)*low_1
      let held_low = (v(d3) lt low_2)*v(d3) + (v(d3) ge low_2)*low_2
      let high_0 = v(d0)
      let high_1 = (v(d1) gt high_0)*v(d1) + (v(d1) le high_0)*high_0
      let high_2 = (v(d2) gt high_1)*v(d2) + (v(d2) le high_1)*high_1
      let held_high = (v(d3) gt high_2)*v(d3) + (v(d3) le high_2)*high_2
    else
      meas tran data_a when v(decision)=$&half rise=1
      meas tran data_b when v(decision)=$&half fall=1
      meas tran open_a when v(xtiming.ck)=$&half rise=1
      meas tran open_b when v(xtiming.ck)=$&half rise=2
      let held_low = v(xtiming.pre)
      let held_high = v(xtiming.pre)
      foreach latch xtiming.wl xtiming.rd xtiming.hrd xtiming.wr xtiming.col0 xtiming.col1 ra0 ra1 ra2 ra3 xtiming.holdq0 xtiming.holdq1 xtiming.holdq2 xtiming.holdq3 xtiming.xgatedin.a_642_307#
        let level = 0*time + 1e9
        let level = v($latch)
        let held_low = (level lt held_low)*level + (level ge held_low)*held_low
        let held_high = (level gt held_high)*level + (level le held_high)*held_high
      end
    end
    meas tran lowest_a min held_low from=$&open_a to=$&close_a
    meas tran highest_a max held_high from=$&open_a to=$&close_a
    meas tran lowest_b min held_low from=$&open_b to=$&close_b
    meas tran highest_b max held_high from=$&open_b to=$&close_b

    * The window's extremes come from the time points inside it, so its start is also read
    * between points.
    meas tran entry_low_a find held_low at=$&open_a
    meas tran entry_high_a find held_high at=$&open_a
    meas tran entry_low_b find held_low at=$&open_b
    meas tran entry_high_b find held_high at=$&open_b
    let lowest_a = (entry_low_a lt lowest_a)*entry_low_a + (entry_low_a ge lowest_a)*lowest_a
    let highest_a = (entry_high_a gt highest_a)*entry_high_a + (entry_high_a le highest_a)*highest_a
    let lowest_b = (entry_low_b lt lowest_b)*entry_low_b + (entry_low_b ge lowest_b)*lowest_b
    let highest_b = (entry_high_b gt highest_b)*entry_high_b + (entry_high_b le highest_b)*highest_b

    * the data rises at edge A and falls at edge B
    let right_a = is_setup*(lowest_a gt half) + (1 - is_setup)*(highest_a lt half)
    let right_b = is_setup*(highest_b lt half) + (1 - is_setup)*(lowest_b gt half)
    let passed = right_a*right_b
    let measured = (clk_a gt 0)*(clk_b gt 0)*(clock_a gt 0)*(close_a gt 0)*(close_b gt 0)
    let measured = measured*(data_a gt 0)*(data_b gt 0)*(open_a gt 0)*(open_b gt 0)
    let measured = measured*(lowest_a gt -1e8)*(highest_a gt -1e8)*(lowest_b gt -1e8)*(highest_b gt -1e8)
    let measured = measured*(entry_high_a gt -1e8)*(entry_high_b gt -1e8)
    let valid = valid*measured

    if step eq -2
      let valid = valid*passed
    end
    if step eq -1
      let valid = valid*(1 - passed)
    end
    if passed eq 1
      let pass_side = shift
      let offset_a = data_a - clk_a
      let offset_b = data_b - clk_b
    else
      let fail_side = shift
    end
    let clock_buffer_ns = 1e9*(clock_a - clk_a)
    echo search $&search step $&step shift $&shift passed $&passed
    destroy all
    let step = step + 1
  end

  * The setup is the earlier of the two passing offsets before CLK, the hold the later after it.
  let setup_ns = 1e9*(-offset_a*(offset_a lt offset_b) - offset_b*(offset_a ge offset_b))
  let hold_ns = 1e9*(offset_a*(offset_a gt offset_b) + offset_b*(offset_a le offset_b))
  if search eq 0
    let latch_setup_ns = setup_ns
  end
  if search eq 1
    let latch_hold_ns = hold_ns
  end
  if search eq 2
    let din_setup_ns = setup_ns
  end
  if search eq 3
    let din_hold_ns = hold_ns
  end
  let search = search + 1
end

* A bracket end that judged wrongly means the edge lies outside it, and a missing measure
* or node voids the search.
if valid eq 1
  echo clock_buffer_ns = $&clock_buffer_ns
  echo latch_setup_ns = $&latch_setup_ns
  echo latch_hold_ns = $&latch_hold_ns
  echo din_setup_ns = $&din_setup_ns
  echo din_hold_ns = $&din_hold_ns
else
  echo interface search failed: a bracket end judged wrongly, or a measure or node is missing
end
.endc
