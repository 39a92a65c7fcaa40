Colvane characterisation: cell delay tables and swing limits
* ---------------------------------------------------------------
* line.sp   Line from the reference pin, vctrl held
* ---------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

.csparam vdd_cs = {vdd}

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------
* Reference pin: 100 ohm, 100 ps edges, first rising crossing at 0.5 ns
* ---------------------------------------------------------------
Vref   ref_source 0 pulse(0 {vdd} 0.45n 100p 100p 1.9n 4n)
Rref   ref_source ref_in 100
Xref   ref_in ref vdd 0 in_buffer
Xaux   ref_in ref_aux vdd 0 in_buffer

* ---------------------------------------------------------------
* Line and its converters, control voltage held by the bench
* ---------------------------------------------------------------
* The converter outputs carry their wire only. Their loads do not reach
* the taps, and the edge deck has them in full.
Vctrl  vctrl 0 1.2
Xline  ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ vctrl vbp vtop vdd 0 delay_line
Xconv1  tp1  tn1  mux1  lat1 vbp vdd 0 tap_convert
Xconv2  tp2  tn2  mux2  lat2 vbp vdd 0 tap_convert
Xconv3  tp3  tn3  mux3  lat3 vbp vdd 0 tap_convert
Xconv4  tp4  tn4  mux4  lat4 vbp vdd 0 tap_convert
Xconv5  tp5  tn5  mux5  lat5 vbp vdd 0 tap_convert
Xconv6  tp6  tn6  mux6  lat6 vbp vdd 0 tap_convert
Xconv7  tp7  tn7  mux7  lat7 vbp vdd 0 tap_convert
Xconv8  tp8  tn8  mux8  lat8 vbp vdd 0 tap_convert
Xconv9  tp9  tn9  mux9  lat9 vbp vdd 0 tap_convert
Xconv10 tp10 tn10 mux10 lat10 vbp vdd 0 tap_convert
Xrefdum ref vdd ref_dummy_y vdd 0 edge_detect_nandin

* macro wire estimates
@WIRES ref ref_aux vctrl vtop vbp mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10@

* Operating points go straight to gmin stepping, with gmin at 0.1 nS, far
* below every current measured: the default search took several seconds
* an operating point at ff_n40C_1v89 on the bias and edge decks.
.options method=trap klu gmin=1e-10 noopiter

.control
set num_threads=1
set noaskquit

* persistent values live in the const plot
let vsup = $&vdd_cs
let half = vsup / 2
let bad = 0
@GRID@
let cell = vector(n_grid) * 0
let cell_500 = vector(n_grid) * 0
let n_cells = 0
let n_cells_500 = 0
let jobs = vector(2 * n_grid) * 0
let job_per = vector(2 * n_grid) * 0
let n_jobs = 0
let v_limit = vector(3) * 0
let fi = 0
let i = 0
let j = 0
let gi = 0
let more = 0
let attempt = 0
let done = 0
let estimate = 0
let stop = 0
let per = 4e-9
let width = 0
let ok = 0
let lost = 0
let cell_ps = 0
let share = 0

* ---------------------------------------------------------------
* Tables and swing limits
* ---------------------------------------------------------------
* The first pass takes the 250 MHz table from vtop down to the base
* grid's end, then searches the swing limits. The second takes the
* 500 MHz table on the same points down to the 500 MHz limit, and
* extends the 250 MHz table below the base grid until it passes the
* 250 MHz limit.
let phase = 0
while phase lt 2

  * runs of this pass: grid index and period
  let n_jobs = 0
  if phase eq 0
    let i = 0
    while i lt n_base
      let jobs[n_jobs] = i
      let job_per[n_jobs] = 4e-9
      let n_jobs = n_jobs + 1
      let i = i + 1
    end
  else
    let i = 0
    while i lt n_cells
      if grid[i] ge v_limit[0]
        let jobs[n_jobs] = i
        let job_per[n_jobs] = 2e-9
        let n_jobs = n_jobs + 1
      end
      let i = i + 1
    end

    * Extension points below the 250 MHz limit are taken at 125 MHz,
    * where an isolated edge still crosses, and the first one ends
    * the table.
    let i = n_cells
    let more = grid[n_cells - 1] ge v_limit[2]
    while more gt 0
      if i ge n_grid
        echo "error: the grid ends above the 250 MHz swing limit"
        let bad = 1
        let more = 0
      else
        let jobs[n_jobs] = i
        let job_per[n_jobs] = 4e-9
        if grid[i] lt v_limit[2]
          let job_per[n_jobs] = 8e-9
          let more = 0
        end
        let n_jobs = n_jobs + 1
        let i = i + 1
      end
    end
  end

  * -------------------------------------------------------------
  * Table runs, second rising edge
  * -------------------------------------------------------------
  * Each tap edge is found after the one before it, and a cell slower
  * than half a period means that an edge was lost. A run too short
  * for the tenth tap is run again half as long again. Where the line
  * loses its edges at 250 MHz (below the rail_lo trip at the slow
  * corner), the point is taken at 125 MHz, which gives an isolated
  * edge's delay. The 500 MHz runs are sized from the 250 MHz table.
  let j = 0
  while j lt n_jobs
    let gi = jobs[j]
    let per = job_per[j]
    let vnow = grid[gi]
    alter vctrl dc = $&vnow
    let estimate = 0.3e-9
    if per lt 3e-9
      let estimate = 1.1 * cell[gi] * 1e-12
    else
      if gi gt 0
        let estimate = 1.15 * cell[gi - 1] * 1e-12
      end
      if gi gt 1
        let estimate = 1.15 * cell[gi - 1] * cell[gi - 1] / cell[gi - 2] * 1e-12
      end
    end
    let attempt = 0
    let done = 0
    while done eq 0
      let high_time = per / 2 - 100e-12
      alter @vref[pulse] = [ 0 $&vsup 0.45e-9 100e-12 100e-12 $&high_time $&per ]
      let stop = 0.5e-9 + per + 0.6e-9 + 10.5 * estimate
      tran 5p $&stop 0 40p
      let t_ref = -1
      meas tran t_ref when v(ref_in)=$&half rise=2
      let t_prev = t_ref
      let ok = t_ref gt 0
      let lost = 0
      let e = vector(11) * 0
      foreach k 1 2 3 4 5 6 7 8 9 10
        if ok gt 0
          let d$k = v(tp$k) - v(tn$k)
          let t_now = -1
          meas tran t_now when d$k=0 rise=1 td=$&t_prev
          if t_now le t_prev
            let ok = 0
            let lost = (stop - t_prev) gt (per / 2)
          else
            if t_now - t_prev gt per / 2
              let ok = 0
              let lost = 1
            end
          end
          let e[$k] = t_now
          let t_prev = t_now
        end
      end
      let cell_ps = (e[10] - e[2]) / 8 * 1e12
      set run_plot = $curplot
      setplot const
      let ok = {$run_plot}.ok
      let lost = {$run_plot}.lost
      let cell_ps = {$run_plot}.cell_ps
      destroy $run_plot
      let attempt = attempt + 1
      if ok gt 0 or attempt ge 3
        let done = 1
      else
        if lost gt 0
          if per gt 3e-9 and per lt 5e-9
            let per = 8e-9
          else
            let done = 1
          end
        else
          let estimate = 1.5 * estimate
        end
      end
    end

    let v_mv = vnow * 1000
    if ok lt 1
      echo "error: the line loses its edges at vctrl = $&v_mv mV with a period of $&per s"
      let bad = 1
    else
      if per lt 3e-9
        let cell_500[gi] = cell_ps
        let n_cells_500 = n_cells_500 + 1
        echo "cell_delay_500_ps_$&gi = $&cell_ps"
      else
        let cell[gi] = cell_ps
        let n_cells = gi + 1
        let f_mhz = 1e-6 / per
        echo "cell_vctrl_mv_$&gi = $&v_mv"
        echo "cell_delay_ps_$&gi = $&cell_ps"
        echo "cell_freq_mhz_$&gi = $&f_mhz"
      end
    end
    let j = j + 1
  end
  if bad gt 0
    let phase = 1
  end

  * -------------------------------------------------------------
  * Swing limits at 500, 375 and 250 MHz
  * -------------------------------------------------------------
  * The margin of a run is the worse of tap 10's swing against three
  * quarters of full swing (2 vctrl) and against 90 % of tap 3's, over
  * two periods from 2.75 periods after the first edge. A lost edge,
  * or a cell slower than half a period, makes it -1. The search
  * starts where the table's delay is 0.18 of the period, takes a
  * second point on the far side of the limit by a slope of 2 per
  * volt, then narrows the bracket by false position (Illinois), or by
  * halves while the failing end has lost its edges. t_slow is the
  * delay at zero margin, interpolated between the bracket's ends, or
  * the passing end's delay where the failing end has lost its edges.
  * The search takes @SLOW_STEPS@ runs at 500 and 250 MHz and one less
  * at 375 MHz, which lies between them, and up to four more while the
  * limit is not bracketed.
  if phase eq 0
    let steps = 0
    let target = 0.18
    let v_pass = 0
    let m_pass = 0
    let d_pass = 0
    let v_fail = 0
    let m_fail = 0
    let d_fail = 0
    let have_pass = 0
    let have_fail = 0
    let kept = 0
    let m_now = 0
    let d_now = 0
    let v_try = 0
    let s = 0
    let jn = 0
    let jump = 0
    let max_step = 0
    let fi = 0
    foreach f 500 375 250
      let steps = @SLOW_STEPS@
      if $f eq 375
        let steps = @SLOW_STEPS@ - 1
      end
      let per = 1e-6 / $f
      let high_time = per / 2 - 100e-12
      alter @vref[pulse] = [ 0 $&vsup 0.45e-9 100e-12 100e-12 $&high_time $&per ]
      let stop = 0.5e-9 + 4.75 * per
      let max_step = per / 50

      * start from the table, extrapolated below its last point
      let want = target * per * 1e12
      let v_try = grid[0]
      if want gt cell[0]
        let v_try = grid[n_cells - 1] + (grid[n_cells - 1] - grid[n_cells - 2]) * (want - cell[n_cells - 1]) / (cell[n_cells - 1] - cell[n_cells - 2])
        let jn = 0
        while jn lt n_cells - 1
          if cell[jn] le want and cell[jn + 1] gt want
            let v_try = grid[jn] + (grid[jn + 1] - grid[jn]) * (want - cell[jn]) / (cell[jn + 1] - cell[jn])
          end
          let jn = jn + 1
        end
      end
      let have_pass = 0
      let have_fail = 0
      let kept = 0
      let jump = 0.04

      let s = 0
      while s lt steps + 4
        alter vctrl dc = $&v_try
        tran 5p $&stop 0 $&max_step
        let d3 = v(tp3) - v(tn3)
        let d10 = v(tp10) - v(tn10)
        let from = 0.5e-9 + 2.75 * per
        let swing3 = 0
        let swing10 = 0
        meas tran swing3 pp d3 from=$&from to=$&stop
        meas tran swing10 pp d10 from=$&from to=$&stop
        let t_ref = -1
        meas tran t_ref when v(ref_in)=$&half rise=3
        let t_prev = t_ref
        let ok = t_ref gt 0
        let e = vector(11) * 0
        foreach k 1 2 3 4 5 6 7 8 9 10
          let d$k = v(tp$k) - v(tn$k)
          let t_now = -1
          meas tran t_now when d$k=0 rise=1 td=$&t_prev
          if t_now le t_prev
            let ok = 0
          end
          if t_now - t_prev gt per / 2
            let ok = 0
          end
          let e[$k] = t_now
          let t_prev = t_now
        end
        let m_now = min(swing10 / (1.5 * v_try) - 1, swing10 / (0.9 * swing3) - 1)
        if ok lt 1
          let m_now = -1
        end
        let d_now = (e[10] - e[2]) / 8 * 1e12
        let v_mv = v_try * 1000
        echo "slow_search_$f = $&v_mv mV, swing3 $&swing3, swing10 $&swing10, margin $&m_now, cell $&d_now ps"
        set run_plot = $curplot
        setplot const
        let m_now = {$run_plot}.m_now
        let d_now = {$run_plot}.d_now
        destroy $run_plot

        * keep the closest pass and fail; kept counts repeats of one end
        if m_now gt 0
          if have_pass eq 0 or v_try lt v_pass
            let v_pass = v_try
            let m_pass = m_now
            let d_pass = d_now
          end
          let have_pass = 1
          if kept gt 0
            let kept = -1
          else
            let kept = kept - 1
          end
        else
          if have_fail eq 0 or v_try gt v_fail
            let v_fail = v_try
            let m_fail = m_now
            let d_fail = d_now
          end
          let have_fail = 1
          if kept lt 0
            let kept = 1
          else
            let kept = kept + 1
          end
        end

        * next point
        if have_pass gt 0 and have_fail gt 0
          let width = v_pass - v_fail
          let m_lo = m_fail
          let m_hi = m_pass
          if kept ge 2
            let m_lo = m_fail / 2
          end
          if kept le -2
            let m_hi = m_pass / 2
          end
          let v_try = v_fail + width * (0 - m_lo) / (m_hi - m_lo)
          if m_fail le -0.5
            let v_try = v_fail + width / 2
          end
          let v_try = max(v_try, v_fail + 0.2 * width)
          let v_try = min(v_try, v_pass - 0.2 * width)
        else
          if s eq 0 and m_now gt -0.5
            let jump = min(max(abs(m_now) / 2 + 0.005, 0.005), 0.04)
          end
          if have_pass gt 0
            let v_try = v_pass - jump
          else
            let v_try = min(v_fail + jump, vsup)
          end
          if s gt 0
            let jump = 2 * jump
          end
        end
        let s = s + 1
        if s ge steps and have_pass gt 0 and have_fail gt 0
          break
        end
      end

      if have_pass eq 0 or have_fail eq 0
        echo "error: the swing search at $f MHz did not bracket the limit"
        let bad = 1
      end
      let v_lim = v_pass
      let d_lim = d_pass
      if have_pass gt 0 and have_fail gt 0 and m_fail gt -0.5
        let share = m_pass / (m_pass - m_fail)
        let v_lim = v_pass - share * (v_pass - v_fail)
        let d_lim = d_pass + share * (d_fail - d_pass)
      end
      let v_limit[fi] = v_lim
      let fi = fi + 1
      let gap_mv = (v_pass - v_fail) * 1000
      let v_mv = v_lim * 1000
      echo t_slow_{$f}_ps = $&d_lim
      echo t_slow_pass_{$f}_ps = $&d_pass
      echo v_slow_{$f}_mv = $&v_mv
      echo v_slow_gap_{$f}_mv = $&gap_mv
    end
    if bad gt 0
      let phase = 1
    end
  end
  let phase = phase + 1
end

echo "cell_points = $&n_cells"
echo "cell_points_500 = $&n_cells_500"
if n_cells_500 lt 1
  echo "error: no 500 MHz table point lies above the 500 MHz swing limit"
  let bad = 1
end
if bad gt 0
  echo "error: line measures failed"
  quit 1
end
echo "line deck done"
quit 0
.endc
.end
