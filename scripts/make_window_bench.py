#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_window_bench.py  Writes the window detector testbench
# ----------------------------------------------------------------------------
from pathlib import Path

OUT = Path(__file__).resolve().parent.parent / "benches/window_detector.sp"

PERIOD_NS = 20.0 / 3.0
FIRST_EDGE_NS = 2.0
EDGE_NS = 0.06

# ---- skew of each cycle ----------------------------------------------------
WARM = [0.0, 0.0]
LISTED = [0, 0.3, 0.45, 0.55, 0.7, 1.0, 3.0]
LISTED = LISTED + [-x for x in LISTED]
STAIR = [round(0.30 + 0.02 * i, 3) for i in range(26)]
STAIR = STAIR + [-x for x in STAIR]
SETTLE = [3.0, 2.1, 1.4, 0.95, 0.68, 0.58, 0.47, 0.37, 0.27, 0.18, 0.1, 0.03, -0.02, 0.0]
SETTLE = SETTLE + [-x for x in SETTLE]
SKEWS_NS = WARM + LISTED + STAIR + SETTLE
STOP_NS = FIRST_EDGE_NS + len(SKEWS_NS) * PERIOD_NS + 3.0

# ---- driven pairs ------------------------------------------------------------
# (UP width less DN width, overlap at the sources) of each cycle, in ns. The
# first cycles follow the loop bench's settling run at ss, whose PFD gave
# overlaps of 138 to 156 ps before the first counted cycle. The drivers take
# about 30 ps off a narrow pair at ss.
DRIVEN_DELAY_NS = 0.7
OVERLAP_NS = 0.115
DRIVEN = [0.0, 0.0, -0.06, -0.03, -0.7, -0.6, -0.48, -0.38, -0.28, -0.18, -0.1, -0.02, 0.03, 0.0,
          3.0, 1.5, 0.7, 0.6, 0.48, 0.38, 0.28, 0.18, 0.1, 0.02, -0.03, 0.0,
          1.0, -1.0, -3.0, 0.3, -0.3, 0.0]
DRIVEN = [(difference, OVERLAP_NS) for difference in DRIVEN]

# ---- guard band --------------------------------------------------------------
# Every cycle from the second on is judged against the lock measurement's
# guard band. The first cycle's flag depends on the registers' power-up state.
GUARD_LOW_NS = 0.4
GUARD_HIGH_NS = 0.65
GUARD_FIRST = 1
SEARCH_LEAD_NS = 1.0


def reference_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def search_starts(skews):
    """Time from which each cycle's pulses are searched: before the earlier of its two edges."""
    return [reference_ns(cycle) + min(skew, 0.0) - SEARCH_LEAD_NS for cycle, skew in enumerate(skews)]


def pwl_rows(points):
    words = [f"{t:.4f}n {'{vdd}' if v else '0'}" for t, v in points]
    return "\n".join("+ " + "  ".join(words[index:index + 4]) for index in range(0, len(words), 4))


def div_pwl():
    points = []
    for k, skew in enumerate(SKEWS_NS):
        t = reference_ns(k) + skew
        points += [(t, 0), (t + EDGE_NS, 1), (t + PERIOD_NS / 2, 1), (t + PERIOD_NS / 2 + EDGE_NS, 0)]
    return pwl_rows(points)


def driven_edges(cycle):
    """Rise of UP, rise of DN and the common fall at the sources of one driven cycle, in ns."""
    difference, overlap = DRIVEN[cycle]
    up_on = reference_ns(cycle) + DRIVEN_DELAY_NS
    dn_on = up_on + difference
    return up_on, dn_on, max(up_on, dn_on) + overlap


def driven_pwl(side):
    points = [(0.0, 0)]
    for cycle in range(len(DRIVEN)):
        up_on, dn_on, off = driven_edges(cycle)
        on = up_on if side == "up" else dn_on
        points += [(on, 0), (on + EDGE_NS, 1), (off, 1), (off + EDGE_NS, 0)]
    return pwl_rows(points)


def values(numbers, scale=1.0):
    return " ".join(f"{number * scale:.7g}" for number in numbers)


def guard_section(title, up, dn, flag, skews):
    """Control lines that judge every cycle of one detector against the guard band."""
    cycles = list(range(GUARD_FIRST, len(skews)))
    starts = search_starts(skews)
    ends = starts[1:] + [STOP_NS]
    return f"""* ---- guard band, {title} {'-' * (59 - len(title))}
compose guard_cycles values {values(cycles)}
compose guard_starts values {values([starts[c] for c in cycles], 1e-9)}
compose guard_ends values {values([ends[c] for c in cycles], 1e-9)}
let overlap_least = 1
let index = 0
while index < length(guard_cycles)
  let cycle = guard_cycles[index]
  let from_time = guard_starts[index]
  let end_limit = guard_ends[index]
  let up_on = -1
  let dn_on = -1
  let up_off = 1
  let dn_off = 1
  meas tran up_on when v({up})=$&half rise=1 td=$&from_time
  meas tran dn_on when v({dn})=$&half rise=1 td=$&from_time
  meas tran up_off when v({up})=$&half fall=1 td=$&from_time
  meas tran dn_off when v({dn})=$&half fall=1 td=$&from_time
  let sample_time = first_edge + (cycle + 1)*period + 2n
  let flag_level = -10
  meas tran flag_level find v({flag}) at=$&sample_time
  if up_on < 0 or dn_on < 0 or up_off > end_limit or dn_off > end_limit or up_off < up_on or dn_off < dn_on or flag_level < -5
    echo "Error: {title} cycle $&cycle has no whole pulse pair or flag"
    let failures = failures + 1
  else
    let difference = abs((up_off - up_on) - (dn_off - dn_on))
    let overlap = up_off - up_on
    if dn_off < up_off
      let overlap = dn_off - up_on
    end
    if dn_on > up_on
      let overlap = overlap - (dn_on - up_on)
    end
    if overlap < overlap_least
      let overlap_least = overlap
    end
    if flag_level > half and difference < {GUARD_LOW_NS}n
      echo "Error: {title} cycle $&cycle flagged at $&difference s"
      let guard_flag_errors = guard_flag_errors + 1
    end
    if flag_level < half and difference > {GUARD_HIGH_NS}n
      echo "Error: {title} cycle $&cycle not flagged at $&difference s"
      let guard_flag_errors = guard_flag_errors + 1
    end
  end
  let index = index + 1
end
"""


def deck():
    stop = STOP_NS
    stair_start = len(WARM) + len(LISTED)
    return f"""window detector testbench
* ----------------------------------------------------------------------------
* window_detector.sp  Window detector flags over a skew sequence
* ----------------------------------------------------------------------------
* Generated by scripts/make_window_bench.py; edit that script, not this deck.
* Every reference cycle has its own div skew (positive when ref leads). Two
* settling cycles are followed by the listed sequence, cycles 1 to 14, by two
* staircases of 20 ps steps from 0.30 to 0.80 ns, first with ref leading and
* then with div leading, which locate the threshold, and by two settling
* sequences from 3 ns, one of each sign.
*
* A second detector, on the same reference, sees UP and DN pairs from kit
* drivers that overlap by {OVERLAP_NS * 1e3:.0f} ps at their sources and by less at its
* inputs, narrower than the PFD's pairs in the first cycles of a settling
* loop at ss. Its cycles start with the sequence of that loop.

.include pfd.sp
.include window_detector.sp

.param period=6.6667n

* ---- supply and clocks ------------------------------------------------------
vdd vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} 2n 50p 50p {{period/2-50p}} {{period}})
rref ref_source ref 100

* div edges, 60 ps, generated from the skew list
vdiv div_source 0 pwl(0 0
{div_pwl()})
rdiv div_source div 100

* ---- device under test ------------------------------------------------------
xpfd    ref div up dn upb dnb vdd 0 pfd
xwindow up dn ref flag vdd 0 window_detector

* charge pump load
* The pump's 32 um switch gates are the load on up, upb, dn and dnb. It is
* biased from bias_gen and drives the loop filter held at vdd/2.
.include charge_pump.sp
.include loop_filter.sp
.include bias_gen.sp
ven     en_source 0 {{vdd}}
ren     en_source en 100
ibias   vdd ibias 50u
rbias   vdd ibias 1meg
xbias   ibias en i_cp i_vco i_div i_buf vdd 0 bias_gen
xm_vco  i_vco i_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm_div  i_div i_div 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm_buf  i_buf i_buf 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpump   up upb dn dnb en i_cp vctrl vdd 0 charge_pump
vhold   hold_source 0 {{vdd}}
rhold   hold_source hold 100
xfilter vctrl hold vdd 0 loop_filter
xw_up   up  0 cparasitic c=5f
xw_upb  upb 0 cparasitic c=5f
xw_dn   dn  0 cparasitic c=5f
xw_dnb  dnb 0 cparasitic c=5f

* controller flag input
xflag_load flag_b flag vdd 0 sg13g2_inv_1
xw_flag    flag 0 cparasitic c=5f

* driven pairs
* An inv_2 and an inv_8, about the size of the PFD's output stage, drive MOS
* gates of the pump's switch size. The pairs come from the driven list.
vup_driven   up_driven_source 0 pwl(0 0
{driven_pwl("up")})
vdn_driven   dn_driven_source 0 pwl(0 0
{driven_pwl("dn")})
rup_driven   up_driven_source up_driven_in 100
rdn_driven   dn_driven_source dn_driven_in 100
xup_first    up_driven_b up_driven_in vdd 0 sg13g2_inv_2
xup_driver   up_narrow up_driven_b vdd 0    sg13g2_inv_8
xdn_first    dn_driven_b dn_driven_in vdd 0 sg13g2_inv_2
xdn_driver   dn_narrow dn_driven_b vdd 0    sg13g2_inv_8
xmup_load    vdd up_narrow vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmdn_load    0   dn_narrow 0   0   sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xw_up_narrow up_narrow 0 cparasitic c=5f
xw_dn_narrow dn_narrow 0 cparasitic c=5f
xnarrow      up_narrow dn_narrow ref flag_narrow vdd 0 window_detector
xnarrow_load flag_narrow_b flag_narrow vdd 0 sg13g2_inv_1
xw_narrow    flag_narrow 0 cparasitic c=5f

* ---- analysis ---------------------------------------------------------------
.option method=trap

.control
tran 5p {stop:.1f}n 0 10p
let half = 0.5*v(vdd)[0]
let period = 20n/3
let first_edge = 2n
let failures = 0

* ---- listed sequence --------------------------------------------------------
* The flag for cycle k is read 2 ns after the next ref edge.
compose magnitudes values 0 0.3 0.45 0.55 0.7 1.0 3.0 0 0.3 0.45 0.55 0.7 1.0 3.0
let flag_errors = 0
let cycle = 1
while cycle <= 14
  let magnitude = magnitudes[cycle - 1]
  let edge = cycle + 1
  let sample_time = first_edge + (edge + 1)*period + 2n
  let flag_level = -10
  meas tran flag_level find v(flag) at=$&sample_time
  if flag_level < -5
    let failures = failures + 1
  end
  let seen = 0
  if flag_level > half
    let seen = 1
  end
  let expected = 0
  if magnitude > 0.5
    let expected = 1
  end
  let flag_errors = flag_errors + abs(seen - expected)
  echo "flag_cycle$&cycle = $&seen"
  let cycle = cycle + 1
end

* ---- threshold staircases ---------------------------------------------------
* The threshold is the mean UP-DN width difference of the last unflagged and
* the first flagged cycle of each staircase. Each pulse must end before the
* search for the next cycle's begins, or a pulse missing from one cycle would
* be read from the next.
let start = {stair_start}
foreach direction ref_leads div_leads
  let threshold = -1
  let order_errors = 0
  let previous = 0
  let index = 0
  while index < 26
    let edge = start + index
    let sample_time = first_edge + (edge + 1)*period + 2n
    let flag_level = -10
    meas tran flag_level find v(flag) at=$&sample_time
    if flag_level < -5
      let failures = failures + 1
    end
    let seen = 0
    if flag_level > half
      let seen = 1
    end
    if seen < previous
      let order_errors = order_errors + 1
    end
    if seen > previous and index > 0
      let from_time = first_edge + (edge - 1)*period - 3.2n
      let w_up = -1
      let w_dn = -1
      let up_end = 1
      let dn_end = 1
      meas tran w_up trig v(up) val=$&half rise=1 td=$&from_time targ v(up) val=$&half fall=1 td=$&from_time
      meas tran w_dn trig v(dn) val=$&half rise=1 td=$&from_time targ v(dn) val=$&half fall=1 td=$&from_time
      meas tran up_end when v(up)=$&half fall=1 td=$&from_time
      meas tran dn_end when v(dn)=$&half fall=1 td=$&from_time
      let last_clear = abs(w_up - w_dn)
      let from_time = from_time + period
      let w_up2 = -1
      let w_dn2 = -1
      let up_end2 = 1
      let dn_end2 = 1
      meas tran w_up2 trig v(up) val=$&half rise=1 td=$&from_time targ v(up) val=$&half fall=1 td=$&from_time
      meas tran w_dn2 trig v(dn) val=$&half rise=1 td=$&from_time targ v(dn) val=$&half fall=1 td=$&from_time
      meas tran up_end2 when v(up)=$&half fall=1 td=$&from_time
      meas tran dn_end2 when v(dn)=$&half fall=1 td=$&from_time
      if w_up < 0 or w_dn < 0 or w_up2 < 0 or w_dn2 < 0
        let failures = failures + 1
      end
      if up_end > from_time or dn_end > from_time or up_end2 > from_time + period or dn_end2 > from_time + period
        let failures = failures + 1
      end
      let first_flagged = abs(w_up2 - w_dn2)
      let threshold = 0.5e9*(last_clear + first_flagged)
    end
    let previous = seen
    let index = index + 1
  end
  echo "order_errors_$direction = $&order_errors"
  if threshold < 0 or order_errors > 0
    echo "Error: no single flag step in the $direction staircase"
    let failures = failures + 1
  end
  if start = {stair_start}
    let threshold_ref = threshold
  else
    let threshold_div = threshold
  end
  let start = start + 26
end

* Every cycle's flag must agree with its measured width difference outside
* the band from {GUARD_LOW_NS} to {GUARD_HIGH_NS} ns, in which either is right.
let guard_flag_errors = 0
{guard_section("pfd", "up", "dn", "flag", SKEWS_NS)}let pfd_overlap = overlap_least
{guard_section("driven", "up_narrow", "dn_narrow", "flag_narrow", [difference for difference, _ in DRIVEN])}let driven_overlap = overlap_least

* ---- summary ----------------------------------------------------------------
* A threshold is left out when any measurement failed, so a parser cannot
* take a preset for a result.
if failures = 0
  echo "threshold_ref_lead_ns = $&threshold_ref"
  echo "threshold_div_lead_ns = $&threshold_div"
  let pfd_overlap_ps = 1e12*pfd_overlap
  let driven_overlap_ps = 1e12*driven_overlap
  echo "pfd_overlap_ps = $&pfd_overlap_ps"
  echo "driven_overlap_ps = $&driven_overlap_ps"
else
  echo "Error: window detector measurements failed"
end
echo "flag_errors = $&flag_errors"
echo "guard_flag_errors = $&guard_flag_errors"
if guard_flag_errors > 0
  echo "Error: window detector flags disagree with the guard band"
end
echo "window_measure_failures = $&failures"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Threshold mode
# ----------------------------------------------------------------------------
# The fit needs only the two thresholds. A short deck holds two settling
# cycles and a staircase of six cycles in each direction, with the first skew
# and the step as parameters, on the same PFD, detector and loads. A run at
# 0.1 ns steps over the staircases' span finds each flag step, and a run at
# their 20 ps steps from the last unflagged skew places the same skews
# around it.
THRESHOLD_OUT = OUT.parent / "window_threshold.sp"
SHORT_STEPS = 6
SHORT_CYCLES = len(WARM) + 2 * SHORT_STEPS
SHORT_STOP_NS = FIRST_EDGE_NS + SHORT_CYCLES * PERIOD_NS + 3.0


def short_skew(cycle):
    """Skew of one cycle of the short deck, as a parameter expression in ns."""
    if cycle < len(WARM):
        return ""
    index = (cycle - len(WARM)) % SHORT_STEPS
    if cycle < len(WARM) + SHORT_STEPS:
        return f"+(ref_start+{index}*step)"
    return f"-(div_start+{index}*step)"


def short_div_pwl():
    points = []
    for cycle in range(SHORT_CYCLES):
        base = reference_ns(cycle)
        for offset, level in [(0.0, 0), (EDGE_NS, 1), (PERIOD_NS / 2, 1), (PERIOD_NS / 2 + EDGE_NS, 0)]:
            points.append(f"{{({base + offset:.4f}{short_skew(cycle)})*1n}} {'{vdd}' if level else '0'}")
    return "\n".join("+ " + "  ".join(points[index:index + 4]) for index in range(0, len(points), 4))


def circuit():
    """The default deck's supply, PFD, detector and loads, with the short div source and no driven pairs."""
    text = deck()
    start, stop = text.index(".include pfd.sp"), text.index("* driven pairs")
    body = text[start:stop].rstrip() + "\n"
    source = body.index("vdiv div_source")
    end = body.index("rdiv div_source")
    return body[:source] + f"vdiv div_source 0 pwl(0 0\n{short_div_pwl()})\n" + body[end:]


def threshold_deck():
    first = len(WARM)
    return f"""window detector testbench, thresholds only
* ----------------------------------------------------------------------------
* window_threshold.sp  Window detector thresholds from short staircases
* ----------------------------------------------------------------------------
* Generated by scripts/make_window_bench.py; edit that script, not this deck.
* Two settling cycles are followed by {SHORT_STEPS} cycles with ref leading by
* ref_start, ref_start + step and so on, and by {SHORT_STEPS} with div leading by
* div_start onwards, all in ns. The circuit is that of window_detector.sp
* without its driven pairs. first_flag is the staircase index of the first
* flagged cycle, and the threshold is taken there as in window_detector.sp.

.param ref_start = 0.3
.param div_start = 0.3
.param step      = 0.1

{circuit()}
* ---- analysis ---------------------------------------------------------------
.option method=trap

.control
tran 5p {SHORT_STOP_NS:.1f}n 0 10p
let half = 0.5*v(vdd)[0]
let period = 20n/3
let first_edge = 2n
let failures = 0

* ---- threshold staircases ---------------------------------------------------
let start = {first}
foreach direction ref_leads div_leads
  let threshold = -1
  let first_flag = -1
  let order_errors = 0
  let previous = 0
  let index = 0
  while index < {SHORT_STEPS}
    let edge = start + index
    let sample_time = first_edge + (edge + 1)*period + 2n
    let flag_level = -10
    meas tran flag_level find v(flag) at=$&sample_time
    if flag_level < -5
      let failures = failures + 1
    end
    let seen = 0
    if flag_level > half
      let seen = 1
    end
    if seen < previous
      let order_errors = order_errors + 1
    end
    if seen > previous and index > 0
      let first_flag = index
      let from_time = first_edge + (edge - 1)*period - 3.2n
      let w_up = -1
      let w_dn = -1
      let up_end = 1
      let dn_end = 1
      meas tran w_up trig v(up) val=$&half rise=1 td=$&from_time targ v(up) val=$&half fall=1 td=$&from_time
      meas tran w_dn trig v(dn) val=$&half rise=1 td=$&from_time targ v(dn) val=$&half fall=1 td=$&from_time
      meas tran up_end when v(up)=$&half fall=1 td=$&from_time
      meas tran dn_end when v(dn)=$&half fall=1 td=$&from_time
      let last_clear = abs(w_up - w_dn)
      let from_time = from_time + period
      let w_up2 = -1
      let w_dn2 = -1
      let up_end2 = 1
      let dn_end2 = 1
      meas tran w_up2 trig v(up) val=$&half rise=1 td=$&from_time targ v(up) val=$&half fall=1 td=$&from_time
      meas tran w_dn2 trig v(dn) val=$&half rise=1 td=$&from_time targ v(dn) val=$&half fall=1 td=$&from_time
      meas tran up_end2 when v(up)=$&half fall=1 td=$&from_time
      meas tran dn_end2 when v(dn)=$&half fall=1 td=$&from_time
      if w_up < 0 or w_dn < 0 or w_up2 < 0 or w_dn2 < 0
        let failures = failures + 1
      end
      if up_end > from_time or dn_end > from_time or up_end2 > from_time + period or dn_end2 > from_time + period
        let failures = failures + 1
      end
      let first_flagged = abs(w_up2 - w_dn2)
      let threshold = 0.5e9*(last_clear + first_flagged)
    end
    let previous = seen
    let index = index + 1
  end
  echo "order_errors_$direction = $&order_errors"
  if threshold < 0 or order_errors > 0
    echo "Error: no single flag step in the $direction staircase"
    let failures = failures + 1
  end
  if start = {first}
    let threshold_ref = threshold
    let first_flag_ref = first_flag
  else
    let threshold_div = threshold
    let first_flag_div = first_flag
  end
  let start = start + {SHORT_STEPS}
end

* ---- summary ----------------------------------------------------------------
if failures = 0
  echo "first_flag_ref_leads = $&first_flag_ref"
  echo "first_flag_div_leads = $&first_flag_div"
  echo "threshold_ref_lead_ns = $&threshold_ref"
  echo "threshold_div_lead_ns = $&threshold_div"
else
  echo "Error: window detector measurements failed"
end
echo "window_measure_failures = $&failures"
.endc
.end
"""


if __name__ == "__main__":
    OUT.write_text(deck())
    THRESHOLD_OUT.write_text(threshold_deck())
