# -----------------------------------------------------------------------------
# test_predict.py  predictions of median3 against hand calculations and tables
# -----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from nevsize import fit, params, predict, spice, tables

ROOT = Path(__file__).parents[1]

HAND = {"w_in": 25, "l_in": 0.5, "w_load": 2, "l_load": 2, "w_bleed": 2, "l_bleed": 16, "w_clamp": 0.42,
        "l_clamp": 4, "w_steer": 4, "l_steer": 1, "w_ptail": 6, "w_stail": 4.5, "l_tail": 4, "w_nbias": 10,
        "w_pbleed": 2.2, "w_cstack": 6, "l_cstack": 1, "w_csink": 1, "w_switch": 1, "l_switch": 0.5,
        "w_mirror": 2, "l_mirror": 20, "w_mcas": 4, "l_mcas": 2, "w_comp": 30, "l_comp": 30,
        "w_sense": 4, "l_sense": 2, "w_acas": 4, "l_acas": 1, "w_atail": 4, "l_atail": 8, "w_unit": 1, "l_unit": 4,
        "w_nu": 2, "w_nug": 3, "l_pe": 1, "l_ng": 4, "l_copy": 1, "l_leak": 20, "l_out": 0.5, "w_ngo": 8,
        "l_lim": 1, "w_feed": 3, "w_nlim": 20, "l_nlim": 1, "w_timer": 5, "w_tsink": 0.8, "w_kick_n": 8.5,
        "w_kick_p": 5, "l_vlim": 2, "l_mlim": 4, "w_idle": 2, "w_dump": 8}


@pytest.fixture(scope="module")
def source():
    return predict.data(str(ROOT / "tables"))


@pytest.fixture(scope="module")
def point(source):
    return predict.operating_point(HAND, 20e-9, 200e-15, "tt", None, source)


@pytest.fixture(scope="module")
def figures(source):
    return {name: predict.predict(HAND, None, name, source, tracking=False) for name in ("tt", "ss_cold")}


# ---- transconductance -------------------------------------------------------

def test_gm_is_current_over_n_ut():
    assert predict.transconductance(6e-9, 1.9, 27.0) == pytest.approx(6e-9 / (1.9 * 0.025865), rel=1e-3)


def test_gm_matches_table(point, source):
    table = source.table(predict.NFET, "tt")
    # each half of the input pair is two devices of w_in
    current, width, length = point.currents["pre"] / 2, HAND["w_in"], HAND["l_in"]
    vsb = point.voltages["pre_source"]
    vds = point.voltages["node"] - vsb
    vgs = table.vgs_at_id(current / 2, width, length, vds, vsb, 27.0)
    expected = 2 * table.point(vgs, length, vds, vsb, 27.0, width=width)["gm"]
    assert point.gm["in"] == pytest.approx(expected, rel=0.03)


def test_pair_gm_by_hand(point):
    thermal = fit.thermal_voltage(27.0)
    assert point.gm["in"] == pytest.approx(point.currents["pre"] / 2 / (point.slopes["in"] * thermal), rel=1e-6)
    assert point.gm["steer"] == pytest.approx(point.currents["steer"] / 2 / (point.slopes["steer"] * thermal),
                                              rel=1e-6)
    # hand sizing: 6 nA a side at n = 1.9 gives 122 nS
    assert point.gm["in"] == pytest.approx(122e-9, rel=0.1)


# ---- a narrow device against a simulation of it alone ------------------------

SWEEP = """* {model} W/L = {width:g}/{length:g} alone
{header}
vg g 0 0
vd d 0 {vds:g}
x1 d g 0 0 {model} w={width:g} l={length:g}
.control
save @m.x1.m{model}[id] @m.x1.m{model}[gm]
dc vg 0 {stop:g} {step:g}
wrdata sweep.dat @m.x1.m{model}[id] @m.x1.m{model}[gm]
.endc
.end
"""


def simulated_gm(device: str, width: float, length: float, current: float, folder) -> float:
    """gm at a drain current, from a VGS sweep of the device at VDS = 1 V, tt, 27 degC."""
    sign = 1 if device.startswith("nfet") else -1
    model = f"sky130_fd_pr__{device}"
    deck = SWEEP.format(model=model, width=width, length=length, vds=sign * 1.0, stop=sign * 1.5,
                        step=sign * 0.002, header=spice.header("tt", 27.0).rstrip())
    spice.run(deck, folder, name="sweep")
    data = np.abs(spice.read_wrdata(Path(folder) / "sweep.dat", 2))
    return float(np.interp(math.log(current), np.log(data[:, 1]), data[:, 2]))


# 50 pA of the 0.42/1 n-type device lies in the fit window, where its fit is
# straight, and takes the fitted n; the 0.42/4 one is not straight there, and
# it and the others take n from the table gm/ID at their bias.
@pytest.mark.parametrize("device, length, current", [(predict.NFET, 1.0, 50e-12), (predict.NFET, 4.0, 50e-12),
                                                     (predict.NFET, 4.0, 2e-9), (predict.PFET, 4.0, 2e-9)])
def test_narrow_gm_matches_a_simulation_of_the_device(source, device, length, current, tmp_path):
    width = 0.42
    table = source.table(device, "tt")
    n = predict.slope_factor(source, table, current, width, length, 1.0, 0.0, 27.0)
    predicted = predict.transconductance(current, n, 27.0)
    assert predicted == pytest.approx(simulated_gm(device, width, length, current, tmp_path), rel=0.05, abs=0)


@pytest.mark.parametrize("device, seed", [(predict.NFET, 201), (predict.PFET, 202)])
def test_narrow_mismatch_matches_a_monte_carlo_of_the_device(source, device, seed, tmp_path):
    # 40 pairs give sigma within about 11 % (one sigma), so 25 % still catches a factor of 2
    width, length = 0.42, 4.0
    sample = fit.pair_sample(device, width, length, 40, seed, tmp_path)
    predicted = predict.pair_offset(source, device, width, length) * 1e3
    assert predicted == pytest.approx(sample["sigma_vt"], rel=0.25)


def test_fitted_n_between_table_temperatures(source):
    table = source.table(predict.NFET, "tt")
    values = [predict.fitted(source, table, "n", 4.0, 1.0, 0.5, temperature) for temperature in (27.0, 50.0, 85.0)]
    assert min(values[0], values[2]) < values[1] < max(values[0], values[2])
    with pytest.raises(predict.PredictError, match="no fitted n at 86 degC"):
        predict.fitted(source, table, "n", 4.0, 1.0, 0.5, 86.0)


# ---- figures against hand calculations --------------------------------------

def test_slew_is_is_over_cl(figures):
    tt = figures["tt"]
    assert tt["slew_v_ms"] == pytest.approx(tt["is_na"] / tt["cl_ff"] * 1e3, rel=1e-6)
    # 9 nA into about 2.1 pF
    assert tt["slew_v_ms"] == pytest.approx(9 / 2.1, rel=0.2)


def test_load_holds_mim_and_gates(point):
    # the MIM of the kit is about 2 fF/um2; the AC fit adds its edge
    mim = 2e-15 * 30 * 30
    assert point.capacitances["compensation"] == pytest.approx(mim, rel=0.02, abs=0)
    assert mim < point.capacitances["compensation"]
    assert 200e-15 + mim < point.capacitances["output"] < 200e-15 + mim + 300e-15


def test_tie_error_against_the_saturation_balance(figures, point):
    # At a tie each tied steering pair returns half its tail, so its
    # preamplifier holds x = a artanh(1/2). The diode loads give
    # x = 2 n UT artanh(d/I0) for a current step d, and the clamp takes gc x
    # more, so the input that holds x follows in closed form. The linear
    # a/A artanh(1/2) reads high because the loads are expansive.
    tt = figures["tt"]
    assert tt["tie_ideal_mv"] == pytest.approx(tt["a_mv"] / tt["gain"] * math.atanh(0.5), rel=1e-6)
    held = point.width_steer * math.atanh(0.5)
    share = (2 * point.currents["load"] * math.tanh(held / (2 * point.slopes["load"] * point.thermal))
             + 2 * point.gm["clamp"] * held) / point.currents["pre"]
    hand = point.width_pre * math.atanh(share)
    assert tt["tie_error_mv"] == pytest.approx(hand * 1e3, rel=0.1)


def test_settling_against_single_pole(figures):
    tt = figures["tt"]
    unity = tt["gain"] * tt["is_na"] * 1e-9 / (tt["a_mv"] * 1e-3) / (tt["cl_ff"] * 1e-15)
    single = math.log(100) / unity * 1e6
    assert single / 2 < tt["settle_us"] < single * 2


def test_startup_is_the_worst_case(figures):
    for result in figures.values():
        cases = {name: result[f"startup_{name}_us"] for name in predict.STARTUP_CASES}
        assert result["startup_us"] == max(cases.values())
        assert result["startup_case"] == max(cases, key=cases.get)
        assert 0 <= result["nbias_wake_us"] <= result["pb_wake_us"] < result["startup_us"]


def test_sigma_terms(point, source):
    input_term = source.fits["pelgrom"][predict.NFET]["a_vt_mv_um"] * 1e-3 / math.sqrt(50 * 0.5)
    assert point.sigma_terms["input pair"] == pytest.approx(input_term, rel=1e-9)
    mirror = point.sigma_terms["mirror gain error"]
    assert point.sigma_terms["summing mirrors"] == pytest.approx(
        1.5 * mirror * point.width_steer / point.gain, rel=1e-9)
    total = math.sqrt(sum(value ** 2 for name, value in point.sigma_terms.items() if name != "mirror gain error"))
    assert predict.sigma(point) == pytest.approx(total, rel=1e-9)


def test_poles_and_overshoot(figures):
    for result in figures.values():
        assert result["pre_pole_mrad_s"] > 2 * result["unity_mrad_s"]
        assert 0 <= result["overshoot_pct"] < 20


def test_cold_corner_has_narrower_transition(figures):
    assert figures["ss_cold"]["a_mv"] < figures["tt"]["a_mv"]


# ---- limits and bad inputs --------------------------------------------------

def test_bias_just_outside_the_tables(source):
    predict.operating_point(HAND, 20e-9, 200e-15, "tt", None, source)
    with pytest.raises(tables.TableError, match="outside"):
        predict.operating_point(HAND, 2e-3, 200e-15, "tt", None, source)


def test_bleed_past_the_half_tail_fails(source):
    with pytest.raises(predict.PredictError, match="bleed"):
        predict.operating_point(dict(HAND, w_pbleed=3.2), 20e-9, 200e-15, "tt", None, source)
    predict.operating_point(dict(HAND, w_pbleed=2.6), 20e-9, 200e-15, "tt", None, source)


def test_unknown_corner_fails(source):
    with pytest.raises(predict.PredictError, match="unknown corner 'tt_hot'"):
        predict.operating_point(HAND, 20e-9, 200e-15, "tt_hot", None, source)


def test_missing_size_fails(source):
    values = dict(HAND)
    del values["w_mirror"]
    with pytest.raises(predict.PredictError, match="w_mirror"):
        predict.operating_point(values, 20e-9, 200e-15, "tt", None, source)


def test_missing_table_fails(tmp_path):
    (tmp_path / "fit.toml").write_text((ROOT / "tables" / "fit.toml").read_text())
    source = predict.data(str(tmp_path))
    with pytest.raises(tables.TableError, match="table not found"):
        predict.operating_point(HAND, 20e-9, 200e-15, "tt", None, source)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(fit.FitError, match="fit file missing"):
        predict.data(str(tmp_path))


# ---- tracking ---------------------------------------------------------------

def hand_lag(op, frequency=1050.0):
    """Lag of OUT behind a ramp at the steepest slope of a 1 Vpp sine, one cell balanced."""
    slope = 2 * math.pi * frequency * 0.5
    return slope * op.width_steer * op.capacitances["output"] / (op.gain * op.currents["steer"])


@pytest.mark.parametrize("name", ["tt", "ss_cold"])
def test_slow_handover_is_the_tie_error(source, name):
    op = predict.operating_point(HAND, 20e-9, 200e-15, name, None, source)
    loop = predict.Loop(op)
    ties = [abs(loop.output((1.65, 1.65, 1.65 + side)) - 1.65) for side in (-0.6, 0.6)]
    assert predict.handover_error(loop, 20.0) == pytest.approx(max(ties), rel=0.1)


# At tt the slew rate Is/CL stays above the sine's steepest slope, so the
# loop is linear and the error lies between the ramp lag and lag plus tie.
# At ss_cold the two are within 5 % and slewing adds to the lag.
def test_handover_between_ramp_lag_and_lag_plus_tie(source):
    op = predict.operating_point(HAND, 20e-9, 200e-15, "tt", None, source)
    loop = predict.Loop(op)
    tie = max(abs(loop.output((1.65, 1.65, 1.65 + side)) - 1.65) for side in (-0.6, 0.6))
    lag = hand_lag(op)
    assert lag < predict.handover_error(loop) < lag + tie


def test_slewing_handover_exceeds_ramp_lag(source):
    op = predict.operating_point(HAND, 20e-9, 200e-15, "ss_cold", None, source)
    assert predict.handover_error(predict.Loop(op)) > 1.3 * hand_lag(op)


def test_handover_grows_with_load(source):
    light = predict.Loop(predict.operating_point(HAND, 20e-9, 100e-15, "tt", None, source))
    heavy = predict.Loop(predict.operating_point(HAND, 20e-9, 1000e-15, "tt", None, source))
    assert predict.handover_error(heavy) > predict.handover_error(light) + 0.005


def test_hold_is_monotonic_over_the_transfer(point):
    loop = predict.Loop(point)
    assert np.all(np.diff(loop.outputs) >= 0)
    sizes = np.linspace(0.0, 1.5 * loop.outputs[-1], 301)
    shares = [loop.hold(size) for size in sizes]
    assert np.all(np.diff(shares) >= 0) and shares[0] == 0.0
    assert loop.hold(-0.1) == -loop.hold(0.1)


def test_hold_of_a_state_that_is_not_a_number(point):
    assert math.isnan(predict.Loop(point).hold(float("nan")))


# ---- start-up boost ---------------------------------------------------------

def test_nbias_wake_is_kick_then_ibias_into_the_line(source):
    # The kick MIM hands its charge to the line gates from 0 V, and IBIAS
    # then carries the line from the kicked level to NBIAS. The gate charge
    # is summed here from table points 20 mV apart. The hand sizes with this
    # smaller kick leave the line short of NBIAS.
    point = predict.operating_point(dict(HAND, w_kick_n=5), 20e-9, 200e-15, "tt", None, source)
    line = point.lines["nbias"]
    table = source.table(predict.NFET, "tt")
    grid = np.arange(0.0, 1.2, 0.02)

    def charge(level):
        voltages = grid[grid <= level]
        voltages = np.append(voltages, level)
        total = 0.0
        for width, length, count in line.gates:
            values = [table.point(vgs, length, 0.5, 0.0, 27.0, width=width)["cgg"] for vgs in voltages]
            total += count * np.trapezoid(values, voltages)
        return total + line.fixed * level

    kick = predict.mim(source, 5, 5)
    vdd, nbias = 3.3, point.voltages["nbias"]
    low, high = 0.0, nbias
    for _ in range(30):
        middle = (low + high) / 2
        low, high = (middle, high) if charge(middle) < kick * (vdd - middle) else (low, middle)
    kicked = min(low, nbias)
    hand = (charge(nbias) - charge(kicked) + kick * (nbias - kicked)) / 20e-9
    assert line.kicked() == pytest.approx(kicked, abs=0.005)
    assert line.wake(point.thermal).time == pytest.approx(hand, rel=0.05)
    assert hand > 0.5e-6


def test_timer_is_charge_over_sink(point, source):
    # TM falls from VDD to the trip of XTN by the XTS copy of IBIAS; the MIM
    # carries all but the parasitics of a few small devices.
    sink = 20e-9 * HAND["w_tsink"] / HAND["w_nbias"]
    capacitance = predict.mim(source, HAND["w_timer"], HAND["w_timer"])
    assert 0.3 < point.voltages["trip"] < 1.0
    hand = capacitance * (3.3 - point.voltages["trip"]) / sink
    assert hand < point.boost["timer"] < 1.3 * hand
    assert point.boost["timer"] == pytest.approx(
        point.capacitances["timer"] * (3.3 - point.voltages["trip"]) / point.currents["timer_sink"], rel=1e-9)


def test_up_assist_limit_is_seven_feed_units(point):
    # XBF mirrors IBIAS by w_feed/w_nbias at the same length into one unit
    # diode, and seven units copy it
    assert point.currents["assist_up"] == pytest.approx(7 * point.currents["feed"], rel=1e-9)
    assert point.currents["assist_up"] == pytest.approx(7 * 20e-9 * HAND["w_feed"] / HAND["w_nbias"], rel=0.1)


@pytest.mark.parametrize("width, expected", [(2e-6, 150e-9), (0.5e-6, 125e-9)])
def test_largest_average_of_a_pulse(width, expected):
    # 100 nA with one pulse of 50 nA: the pulse fills a 1 us window when it is
    # longer, and half of it when it lasts 0.5 us
    time = np.linspace(0.0, 10e-6, 10001)
    current = np.where((time >= 3e-6) & (time < 3e-6 + width), 150e-9, 100e-9)
    assert predict.largest_average(time, current) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("time, current", [
    (np.linspace(0.0, 0.5e-6, 11), np.full(11, 1e-7)),
    (np.linspace(0.0, 5e-6, 11), np.append(np.full(10, 1e-7), np.nan)),
])
def test_short_or_broken_supply_transient_fails(time, current):
    with pytest.raises(predict.PredictError, match="averaging window"):
        predict.largest_average(time, current)


def test_boost_supply_is_its_plateau_by_hand(point, figures):
    # With every input above OUT, the three sense tails draw 3 Ia through UPS,
    # NU copies it, E sinks that copy, and the feed, the up assist at its
    # limit and the starved pull-up of TMB come on top of median3. The memory
    # copy and the replica of the arrival detector run at their XAS and XVL
    # limits, and XVP at the idle reference.
    currents, boost = point.currents, point.boost
    sense = 3 * currents["sense"]
    nu = boost["nu_copy"] * sense
    deficit = boost["e_sink"] * nu
    push = predict.series(boost["gain_up"] * deficit, currents["assist_up"])
    memory = predict.series(boost["copy_up"] * deficit, currents["memory_limit"])
    replica = predict.series(boost["replica_up"] * deficit, currents["arrival_limit"])
    idle = predict.series(boost["idle_gain"] * replica, currents["idle_reference"])
    hand = (currents["supply"] + sense + nu + deficit + currents["feed"] + push + currents["starve"]
            + memory + replica + idle)
    assert push == pytest.approx(currents["assist_up"], rel=0.1)
    assert memory == pytest.approx(currents["memory_limit"], rel=0.1)
    assert replica == pytest.approx(currents["arrival_limit"], rel=0.1)
    assert idle == pytest.approx(currents["idle_reference"], rel=0.2)
    assert predict.boost_peak(point) == pytest.approx(hand, rel=1e-9)
    assert figures["tt"]["boost_supply_na"] == pytest.approx(hand * 1e9, rel=0.03)


def test_assist_slews_three_equal_inputs(point):
    # All three cells and the up assist at its limit charge CL together
    loop = predict.Loop(point)
    run = predict.start_up(loop, (2.4, 2.4, 2.4), 0.9)
    time, out = run["time"], run["out"]
    k = np.searchsorted(out, [1.3, 1.9])
    slew = (out[k[1]] - out[k[0]]) / (time[k[1]] - time[k[0]])
    currents = point.currents
    push = predict.series(point.boost["gain_up"] * 3 * currents["sense"], currents["assist_up"])
    assert slew == pytest.approx((3 * currents["steer"] + push) / point.capacitances["output"], rel=0.1)


def test_idle_end_shortens_the_timer_at_the_median(point):
    # OUT starts 50 mV below the median of two close inputs (case c17), so
    # the assist stays in its dead zone, and the idle end takes its share of
    # the timer until the two together reach it
    run = predict.start_up(predict.Loop(point), (0.8, 2.45, 2.5), 2.4)
    assist = run["assist"]
    assert run["arrival"] is None
    assert run["end"] < 0.6 * assist.timer_end
    assert run["end"] + run["spent"] == pytest.approx(assist.timer_end, rel=1e-4)
    after = run["time"] > run["end"] + 1e-6
    assert np.max(run["supply"][after]) == pytest.approx(point.currents["supply"], rel=1e-3)


def test_idle_end_currents_by_hand(point):
    # XIC, one unit at twice the unit length, copies half of a DNS diode of
    # two units: a long p-type copy carries about its W/L share in weak
    # inversion, here a quarter of the DNS sum. XIS is two widths of XID.
    boost = point.boost
    share = (predict.IDLE_COPY[0] / predict.IDLE_COPY[1]) / (HAND["w_unit"] / HAND["l_unit"]) / 2
    assert share / 2 < boost["idle_copy"] < 1.1 * share
    ratio = predict.IDLE_SINK[0] / predict.IDLE_MIRROR[0]
    assert boost["idle_drain"] == pytest.approx(ratio * boost["idle_copy"], rel=0.15)


@pytest.mark.parametrize("factor", [0.0, 0.5, 0.97, 1.03, 2.0])
def test_idle_end_rate_by_hand(point, factor):
    # with every assist idle XIS sinks idle_drain times DNS from TM against
    # the timer sink, opened as the activity falls below the idle reference,
    # and closed once the activity reaches it
    assist = predict.Assist(point, predict.Loop(point))
    time = 2 * assist.bled_at
    scale = assist.wake.share(time)
    dns = 3 * point.currents["sense"]
    e_current, g_current = 0.0, 0.0
    if factor:
        state = idle_state(assist, time, factor, (0.0, 0.0))
        e_current, g_current = math.exp(state[10]), math.exp(state[11])
    activity = assist.activity(e_current, g_current, scale)
    opened = max(0.0, 1.0 - activity / (assist.idle_reference * scale))
    assert (opened == 0.0) == (factor > 1.0)
    hand = point.boost["idle_drain"] * dns / point.currents["timer_sink"]
    assert assist.idle_spend(e_current, g_current, dns, scale) == pytest.approx(opened * hand, rel=1e-9, abs=1e-12)


def test_sense_diodes_start_from_their_rails(point):
    # the drift state holds UPS and DNS at VDD and NU at 0 V, so no diode
    # carries the kicked share yet, and the memories and the idle end start empty
    assist = predict.Assist(point, predict.Loop(point))
    state = assist.first(0.9)
    assert state[6] == 0.9
    assert state[7:12] == assist.floors
    assert state[12:15] == [0.0, 0.0, 0.0]


def test_no_idle_end_without_dns(point):
    # OUT below every input: DNS carries nothing, so the idle end cannot
    # take the timer while the bias wakes
    assist = predict.Assist(point, predict.Loop(point))
    assert assist.idle_spend(0.0, 0.0, 0.0, 1.0) == 0.0


def test_arrival_detector_currents_by_hand(point):
    # XRC copies IBIAS by w_dump/w_nbias at the tail length, XVN mirrors
    # the diode XVD by w_idle/w_unit, and XVL and XVP copy the unit diode
    # on PBST at lengths l_vlim and l_unit, and XAS at l_mlim
    currents, boost = point.currents, point.boost
    assert currents["dump"] == pytest.approx(20e-9 * HAND["w_dump"] / HAND["w_nbias"], rel=0.1)
    assert boost["idle_gain"] == pytest.approx(HAND["w_idle"] / HAND["w_unit"], rel=0.3)
    assert currents["arrival_limit"] == pytest.approx(currents["feed"] * HAND["l_lim"] / HAND["l_vlim"], rel=0.3)
    # a long p-type copy carries less than its W/L share of a short diode in weak inversion
    share = currents["feed"] * HAND["l_lim"] / HAND["l_unit"]
    assert share / 2 < currents["idle_reference"] < share
    share = currents["feed"] * HAND["l_lim"] / HAND["l_mlim"]
    assert share / 2 < currents["memory_limit"] < share


def test_arrival_end_by_hand(point):
    # IDLE rises by the idle reference into its node to the level at which
    # XRF passes the dump current, and XRC then empties what the sink has
    # left on TM, the sink still running
    assist = predict.Assist(point, predict.Loop(point))
    arrival = assist.timer_end / 2
    rise = point.capacitances["idle"] * point.voltages["armed"] / point.currents["idle_reference"]
    left = (assist.timer_end - arrival) * point.currents["timer_sink"]
    hand = arrival + rise + left / (point.currents["timer_sink"] + point.currents["dump"])
    assert assist.arrival_end(arrival) == pytest.approx(hand, rel=1e-9)
    assert 0.1e-6 < rise < 20e-6
    assert assist.arrival_end(assist.timer_end + 1e-6) == pytest.approx(assist.timer_end + 1e-6 + rise, rel=1e-9)


def idle_state(assist, time, factor, memories):
    """A state with the given memory levels and the up replica at factor times the idle reference."""
    scale = assist.wake.share(time)
    floor = assist.floors[4]
    target = assist.idle_reference * scale

    def excess(log_current):
        return assist.activity(math.exp(log_current), math.exp(floor), scale) - target
    level = brentq(excess, math.log(1e-15), 0.0)
    state = np.zeros(15)
    state[10], state[11] = level + math.log(factor), floor
    state[12:14] = memories
    return state


@pytest.mark.parametrize("memories", [(1.5, 0.0), (0.0, 1.5)])
def test_arrival_just_either_side_of_the_idle_reference(point, memories):
    # either memory arms the dump, and IDLE rises once the activity falls
    # below the idle reference
    assist = predict.Assist(point, predict.Loop(point))
    time = 2 * assist.bled_at
    assert assist.arrived(time, idle_state(assist, time, 0.97, memories)) > 0
    assert assist.arrived(time, idle_state(assist, time, 1.03, memories)) < 0


@pytest.mark.parametrize("memories", [(-0.002, -0.4), (-0.4, -0.002)])
def test_no_arrival_just_below_the_armed_level(point, memories):
    assist = predict.Assist(point, predict.Loop(point))
    time = 2 * assist.bled_at
    levels = tuple(assist.armed_level + offset for offset in memories)
    assert assist.arrived(time, idle_state(assist, time, 0.5, levels)) < 0
    assert assist.arrived(time, idle_state(assist, time, 0.5, (levels[0] + 0.004, levels[1] + 0.004))) > 0


def test_boost_ends_after_the_arrival(point):
    # Two inputs 50 mV apart with OUT above: the down assist runs, goes idle
    # near the median, and the boost ends well before the timer
    run = predict.start_up(predict.Loop(point), (0.8, 0.85, 2.5), 2.4)
    assist = run["assist"]
    assert run["arrival"] is not None
    assert run["end"] == pytest.approx(assist.arrival_end(run["arrival"], run["spent_at_arrival"]), rel=1e-6)
    assert run["end"] < 0.6 * assist.timer_end


def test_supply_cases_hold_the_supply_peak(point):
    # the sizer sizes the feed on these cases alone
    assert set(predict.SUPPLY_CASES) <= set(predict.STARTUP_CASES)
    loop = predict.Loop(point)
    every = predict.startup(loop, point)
    some = predict.startup(loop, point, predict.SUPPLY_CASES)
    assert some["boost_supply"] == pytest.approx(every["boost_supply"], rel=1e-9)
    assert set(some["cases"]) == set(predict.SUPPLY_CASES)


@pytest.mark.parametrize("times", [{"c3": 80e-6, "c5u": 60e-6, "c2": 20e-6}, {"c2": 20e-6, "c5u": 60e-6, "c3": 80e-6}])
def test_worst_case_in_both_orders(times):
    assert predict.worst_case(times) == ("c3", 80e-6)


def test_no_case_fails():
    with pytest.raises(predict.PredictError, match="no start-up case"):
        predict.worst_case({})


def test_parameter_file_without_a_boost_size_fails(source):
    text = (ROOT / "design" / "params" / "median3.spice").read_text()
    values = params.parse(text.replace("w_feed    = ", "w_free    = "))
    with pytest.raises(predict.PredictError, match="w_feed missing"):
        predict.operating_point(values, 20e-9, 200e-15, "tt", None, source)


@pytest.mark.parametrize("value, error, message", [
    ("3u3", params.ParamError, "no numeric value"),
    ("0", tables.TableError, "outside"),
])
def test_garbled_boost_size_fails(source, value, error, message):
    text = (ROOT / "design" / "params" / "median3.spice").read_text()
    line = next(line for line in text.splitlines() if "w_tsink" in line)
    start = line.index("w_tsink")
    changed = line[:start] + "w_tsink   = " + value
    with pytest.raises(error, match=message):
        values = params.parse(text.replace(line, changed))
        predict.operating_point(values, 20e-9, 200e-15, "tt", None, source)
