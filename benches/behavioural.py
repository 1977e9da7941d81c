"""Decks of the behavioural model: the model chain on one pulse, and the trim search in it."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402
import timing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "build" / "model"
CONTROLLER = ROOT / "build" / "model" / "jured_ctrl_model.so"
RTL = ROOT / "rtl" / "jured_ctrl.sv"
MODULES = ("jured_sq_model", "jured_trim_model", "jured_int_model", "jured_cmp_model")

PARAMETERS = {
    "squarer": ("k", "tau"),
    "trim": ("base", "cw0", "cw1", "cw2", "cw3", "cw4", "cw5", "cw6",
             "fw0", "fw1", "fw2", "fw3", "fw4", "fw5", "hw", "bend", "sw_width", "tau_coarse", "tau_fine"),
    "integrator": ("gain", "window", "tau_leak", "v_lin", "tau_rst", "sw_width"),
    "comparator": ("offset", "width", "tau_track", "tau_hold", "sw_width"),
}
TRIM_WEIGHTS = ("base", "cw0", "cw1", "cw2", "cw3", "cw4", "cw5", "cw6",
                "fw0", "fw1", "fw2", "fw3", "fw4", "fw5", "hw")

COARSE_BITS = 7
FINE_BITS = 6
# must match -GSETTLE_FRAMES in the Makefile's jured_ctrl_model.so rule
SETTLE_FRAMES = 4

CLOCK_S = timing.CLOCK_S
FRAME_CYCLES = timing.FRAME_CYCLES
FIRST_EDGE_S = 8e-9
FRAME_S = FRAME_CYCLES * CLOCK_S
RESET_CYCLES = tuple(range(timing.RESET_CYCLES))
WINDOW_CYCLES = tuple(range(timing.RESET_CYCLES, timing.RESET_CYCLES + round(timing.SEARCH_WINDOW_S / CLOCK_S)))
STROBE_CYCLES = (FRAME_CYCLES - 1,)
EDGE_S = 100e-12
SAMPLE_S = 51e-9
NOISE_STEP_S = 20e-9
# the pulse peaks 10 ns into its window, 2.5 ps off the source's 5 ps grid so that no point of
# the PWL falls on a control edge
PULSE_INTO_WINDOW_S = 10e-9 + 2.5e-12
COMMON_MODE_V = stimulus.COMMON_MODE_V

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|failed|no such command|"
                   r"unable to open|cannot open|could not|not found|is not available|is not a valid|undefined|"
                   r"too (few|many) parameters",
                   re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


def frame_start(frame):
    return FIRST_EDGE_S + frame * FRAME_S


def number(value):
    return f"{value:.10g}"


def load_lines(folder=MODEL_DIR):
    """A .control block that loads every model before ngspice reads the circuit."""
    lines = [".control"]
    for module in MODULES:
        path = Path(folder) / f"{module}.osdi"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make model")
        lines.append(f"pre_osdi {path}")
    return lines + [".endc"]


def checked(params, required=()):
    """The parameter groups, with every name known, every value a finite number and every
    required trim weight given."""
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise ValueError(f"unknown parameter groups: {', '.join(unknown)}")
    for group, values in params.items():
        strays = sorted(set(values) - set(PARAMETERS[group]))
        if strays:
            raise ValueError(f"unknown {group} parameters: {', '.join(strays)}")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{group} parameter {name} is not a finite number: {value!r}")
    missing = [name for name in required if name not in params.get("trim", {})]
    if missing:
        raise ValueError(f"trim parameters not given: {', '.join(missing)}")
    return params


def model_cards(params, vdd):
    """One .model line a block; the switch thresholds sit at half the supply."""
    fixed = {"squarer": {}, "trim": {"vth": vdd / 2}, "integrator": {"vth": vdd / 2},
             "comparator": {"vth": vdd / 2, "vdd": vdd}}
    cards = {"squarer": ("squarer", "jured_sq_model"), "trim": ("trim_stages", "jured_trim_model"),
             "integrator": ("integrator", "jured_int_model"), "comparator": ("comparator", "jured_cmp_model")}
    lines = []
    for group, (card, module) in cards.items():
        values = fixed[group] | params.get(group, {})
        words = " ".join(f"{name}={number(value)}" for name, value in values.items())
        lines.append(f".model {card} {module} {words}".rstrip())
    return lines


def pwl(name, node, points):
    words = [f"{number(time)} {number(value)}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[start:start + 8]))
    return "\n".join(lines + ["+ )"])


def frame_wave(cycles, frames, vdd):
    """A control line, high in the given cycles of each frame, with 100 ps edges on the clock.
    Before the first edge it holds its cycle-0 level, as the controller does in reset."""
    level = vdd if 0 in cycles else 0.0
    points = [(0.0, level)]
    for frame in range(frames):
        for cycle in range(FRAME_CYCLES):
            new = vdd if cycle in cycles else 0.0
            if new != level:
                edge = frame_start(frame) + cycle * CLOCK_S
                points += [(edge, level), (edge + EDGE_S, new)]
                level = new
    return points


CHAIN = """\
* 100 ohm differential source, 0.9 V common mode
{source}
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* references, threshold and the sample's offset
vref vref 0 {cm}
vthp thr_p 0 {thr_p}
vthn thr_n 0 {cm}
voff off 0 {offset}

* model chain
nsq in_p in_n off trim sq_p sq_n vref squarer
ntrim c6 c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h trim trim_stages
nint sq_p sq_n int rst o_p o_n vref integrator
ncmp o_p o_n thr_p thr_n cal stb noise q comparator
"""


def chain(params, vdd, source, offset, threshold):
    text = CHAIN.format(source=source, cm=number(COMMON_MODE_V), thr_p=number(COMMON_MODE_V + threshold),
                        offset=number(offset))
    return text + "\n".join(model_cards(params, vdd))


def code_levels(coarse, fine, half, vdd):
    """DC code inputs of the trim stages."""
    if not (0 <= coarse < 2 ** COARSE_BITS and 0 <= fine < 2 ** FINE_BITS and half in (0, 1)):
        raise ValueError(f"codes out of range: coarse {coarse}, fine {fine}, half {half}")
    lines = [f"vc{bit} c{bit} 0 {number(vdd * (coarse >> bit & 1))}" for bit in range(COARSE_BITS - 1, -1, -1)]
    lines += [f"vt{bit} t{bit} 0 {number(vdd * (fine >> bit & 1))}" for bit in range(FINE_BITS - 1, -1, -1)]
    return "\n".join(lines + [f"vh h 0 {number(vdd * half)}"])


def pulse_deck(params, amplitude=0.030, offset=0.0, codes=(64, 32, 0), threshold=0.012, vdd=1.8,
               model_dir=MODEL_DIR):
    """The model chain over an empty frame and a frame whose window holds one pulse (peak
    10 ns in). Prints the end-of-window outputs vod_empty and vod_pulse (V), their difference
    signal, and the comparator's decisions det_empty and det_pulse (0 or 1)."""
    checked(params)
    if not amplitude > 0:
        raise ValueError(f"pulse amplitude must be positive: {amplitude!r}")
    peak = frame_start(1) + WINDOW_CYCLES[0] * CLOCK_S + PULSE_INTO_WINDOW_S
    samples = stimulus.points([(amplitude, peak)])
    source = (stimulus.pwl_source("vgen_p", "src_p", 1, samples) + "\n"
              + stimulus.pwl_source("vgen_n", "src_n", -1, samples))
    frames = 2
    stop = frame_start(frames)
    lines = ["* Jured model chain, one pulse", *load_lines(model_dir), "",
             chain(params, vdd, source, offset, threshold), "",
             "* trim codes", code_levels(*codes, vdd), "",
             "* frame timing, threshold applied, no noise",
             pwl("vrst", "rst", frame_wave(RESET_CYCLES, frames, vdd)),
             pwl("vint", "int", frame_wave(WINDOW_CYCLES, frames, vdd)),
             pwl("vstb", "stb", frame_wave(STROBE_CYCLES, frames, vdd)),
             "vcal cal 0 0", "vnoise noise 0 0", "",
             ".control", "set num_threads=1", "save o_p o_n q",
             f"tran 5p {number(stop)} 0 50p",
             "let vout = v(o_p) - v(o_n)"]
    for frame, tag in ((0, "empty"), (1, "pulse")):
        lines += [f"meas tran vod_{tag} find vout at={number(frame_start(frame) + SAMPLE_S)}",
                  f"meas tran q_{tag} find v(q) at={number(frame_start(frame + 1) - 0.5e-9)}",
                  f"let det_{tag} = q_{tag} gt {number(vdd / 2)}",
                  f'echo "det_{tag} = $&det_{tag}"']
    lines += ["let signal = vod_pulse - vod_empty", 'echo "signal = $&signal"', ".endc", ".end", ""]
    return "\n".join(lines)


def controller_parameters(path=RTL):
    """The controller's integer parameters as its source declares them."""
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", Path(path).read_text()))
    names = ("VOTES", "COARSE_WAIT", "COARSE_WAIT_STEP", "FINE_WAIT")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"controller parameters not found: {', '.join(missing)}")
    return {name: int(found[name]) for name in names}


def search_frames(path=RTL):
    """The frame in which cal_done is first high: the wait, a decision of VOTES frames for
    every bit, the settling wait before each coarse bit below the MSB and before the fine
    search, and the check frame."""
    ctrl = controller_parameters(path)
    coarse_waits = sum(ctrl["COARSE_WAIT"] + ctrl["COARSE_WAIT_STEP"] * bit for bit in range(COARSE_BITS - 1))
    return (SETTLE_FRAMES + (COARSE_BITS + FINE_BITS) * ctrl["VOTES"] + coarse_waits
            + ctrl["FINE_WAIT"] + 1)


def noise_points(record):
    """The comparator's noise input, one value a frame, stepping 20 ns into each frame so that
    it is steady over the frame's strobe."""
    values = [float(value) for value in record]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("the noise record must hold finite values, one a frame")
    points = [(0.0, values[0])]
    for frame in range(1, len(values)):
        step = frame_start(frame) + NOISE_STEP_S
        points += [(step, values[frame - 1]), (step + EDGE_S, values[frame])]
    return points


def cosim_model(controller):
    """The controller's d_cosim model: a Verilator library (.so) or an Icarus build."""
    path = Path(controller).resolve()
    if path.suffix == ".so":
        return f'.model ctrl d_cosim simulation="{path}" delay=1n'
    return f'.model ctrl d_cosim simulation="ivlng" sim_args=["{path}"] delay=1n'


def controller_loop(vdd, controller):
    return CONTROLLER_LOOP.format(vdd=number(vdd), half=number(vdd / 2), cosim=cosim_model(controller))


CONTROLLER_LOOP = """\
* 125 MHz clock rising at 8 ns + n*8 ns, reset released at 12 ns
vcnt cnt 0 0
aclk cnt d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[125meg 125meg] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p
vrstn rst_n 0 pwl(0 0 12n 0 12.1n {vdd})
vrecal recal 0 0
aadc [rst_n recal q] [d_rst_n d_recal d_q] adc_in
.model adc_in adc_bridge in_low={half} in_high={half} rise_delay=1n fall_delay=1n

* controller behind bridges with stated edges
* The controller can't step back. Its outputs follow each clock edge by 1 ns, no less than the
* longest time step of these decks, so ngspice never has to cut short a step that it has already
* run past.
actrl [d_clk d_rst_n d_recal d_q] [d_int d_rst d_stb d_cal d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_det d_done d_rail] ctrl
{cosim}
adac [d_int d_rst d_stb d_cal d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_det d_done d_rail]
+ [int rst stb cal c6 c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 h det done rail] dac_out
.model dac_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
"""


def search_deck(params, offset, noise=None, threshold=0.012, vdd=1.8, model_dir=MODEL_DIR,
                controller=CONTROLLER, rtl=RTL):
    """The trim search of one sample in the model: the controller in d_cosim, the sample's
    offset on off, its trim weights in params["trim"], and one noise value a frame at the
    comparator (frames 0 to search_frames(), zero if not given). Prints the end codes coarse,
    fine and half and cal_rail, read in the first frame after the search, done_frame, the
    frame in which cal_done rose, and vod_after, the end-of-window output of that frame."""
    checked(params, TRIM_WEIGHTS)
    if not Path(controller).is_file():
        raise FileNotFoundError(f"{controller} is missing: run make model")
    done = search_frames(rtl)
    frames = done + 1
    record = [0.0] * frames if noise is None else list(noise)
    if len(record) != frames:
        raise ValueError(f"the noise record holds {len(record)} values for {frames} frames")
    source = "vgen_p src_p 0 {cm}\nvgen_n src_n 0 {cm}".format(cm=number(COMMON_MODE_V))
    coarse_sum = " + ".join(f"v(c{bit})*{2 ** bit}" for bit in range(COARSE_BITS - 1, -1, -1))
    fine_sum = " + ".join(f"v(t{bit})*{2 ** bit}" for bit in range(FINE_BITS - 1, -1, -1))
    read_at = number(frame_start(done) + WINDOW_CYCLES[0] * CLOCK_S)
    lines = ["* Jured model chain, trim search", *load_lines(model_dir), "",
             chain(params, vdd, source, offset, threshold), "",
             controller_loop(vdd, controller),
             "* comparator noise, one value a frame", pwl("vnoise", "noise", noise_points(record)), "",
             ".control", "set num_threads=1",
             "* ngspice drops trtol from 7 to 1 for any XSPICE device. The model chain has no latch",
             "* to resolve, and 7 moves no end code (design notes, CI time).",
             "set xtrtol=7",
             "save o_p o_n q done rail h c6 c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0",
             "* A 1 ns step limit ends every one of the 60 trim samples on the codes of 0.5 ns and moves",
             "* the offset after the search by at most 0.38% of S against 0.25 ns (design notes, CI time).",
             f"tran 0.1n {number(frame_start(frames))} 0 1n",
             "let vout = v(o_p) - v(o_n)",
             f"let ccode = ({coarse_sum})/{number(vdd)}",
             f"let fcode = ({fine_sum})/{number(vdd)}",
             f"meas tran t_done when v(done)={number(vdd / 2)} rise=1",
             f"let done_frame = floor((t_done - {number(FIRST_EDGE_S)})/{number(FRAME_S)})",
             'echo "done_frame = $&done_frame"',
             f"meas tran coarse find ccode at={read_at}",
             f"meas tran fine find fcode at={read_at}",
             f"meas tran half_v find v(h) at={read_at}",
             f"meas tran rail_v find v(rail) at={read_at}",
             f"let half = half_v/{number(vdd)}",
             f"let cal_rail = rail_v/{number(vdd)}",
             'echo "half = $&half"', 'echo "cal_rail = $&cal_rail"',
             f"meas tran vod_after find vout at={number(frame_start(done) + SAMPLE_S)}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def search_codes(values, rtl=RTL):
    """The end codes of a search run, whole numbers; fails when cal_done rose in another frame
    than the controller's source gives, or a code is not a clean logic level."""
    need(values, ["done_frame", "coarse", "fine", "half", "cal_rail", "vod_after"])
    expected = search_frames(rtl)
    if values["done_frame"] != expected:
        raise ValueError(f"cal_done rose in frame {values['done_frame']:g}, expected {expected}")
    codes = {}
    for name in ("coarse", "fine", "half", "cal_rail"):
        whole = round(values[name])
        if abs(values[name] - whole) > 0.01:
            raise ValueError(f"{name} reads {values[name]:.4g}, not a whole code")
        codes[name] = whole
    return codes | {"vod_after": values["vod_after"]}


def read_values(log):
    """Every "name = number" line. A name printed twice reads as None, so that using it fails."""
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        values[match[1]] = None if match[1] in values else value
    return values


def need(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    bad = [name for name in names if values[name] is None or not math.isfinite(values[name])]
    if bad:
        raise ValueError(f"printed twice or not finite: {', '.join(bad)}")
    return [values[name] for name in names]


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def run_deck(text, folder, name="model", expect=(), minutes=30):
    """Run a deck with ngspice -b in its own folder and return its printed values. Any error
    line, a non-zero exit or a missing expected value fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} ran past {minutes} min") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = errors(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"{deck} failed (exit {done.returncode}): {'; '.join(found[:3]) or 'no message'}")
    values = read_values(log)
    need(values, expect)
    return values


# long records

READ_Q_BEFORE_END_S = 0.5e-9
# rst_n of the controller loop rises here
RESET_RELEASE_S = 12e-9
PULSES_A_SOURCE = 2
# a comparator level further than this from either rail is not a decision
LEVEL_TOLERANCE = 0.1
# The comparator model resolves over a 0.1 mV width. A frame whose margin lies inside ten widths
# can end between the rails and is decided by the sign of that margin; further out, a level
# between the rails is a fault.
SOFT_MARGIN_V = 1e-3


def frame_peak(frame):
    """Peak time of a pulse 10 ns into the window of a frame."""
    return frame_start(frame) + WINDOW_CYCLES[0] * CLOCK_S + PULSE_INTO_WINDOW_S


def pulse_train(pulses):
    """PWL samples of the differential source for pulses given as (amplitude, peak time). Each
    pulse is drawn on its own, as its neighbours are many spans away, so that the time taken
    grows with the number of pulses and not with its square."""
    ordered = sorted(pulses, key=lambda pulse: pulse[1])
    for amplitude, peak in ordered:
        if not (math.isfinite(amplitude) and amplitude > 0 and math.isfinite(peak)):
            raise ValueError(f"pulse {amplitude!r} V at {peak!r} s needs a positive amplitude")
    span = stimulus.SPAN_SIGMAS * stimulus.SIGMA_S
    if ordered and ordered[0][1] <= span:
        raise ValueError(f"the pulse at {ordered[0][1]:g} s starts before time zero")
    for (_, first), (_, second) in zip(ordered, ordered[1:]):
        if second - first < 2 * span:
            raise ValueError(f"pulses at {first:g} and {second:g} s overlap")
    samples = [(0.0, 0.0)]
    for amplitude, peak in ordered:
        samples += stimulus.points([(amplitude, peak)])[1:]
    return samples


def source_lines(name, high, low, level, sign, samples):
    """A PWL source between two nodes: level plus sign times half the differential samples, in
    the stimulus file's format."""
    words = [f"{time * 1e9:.4f}n {level + sign * value / 2:.7f}" for time, value in samples]
    lines = [f"{name} {high} {low} pwl("]
    for start in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[start:start + 8]))
    return "\n".join(lines + ["+ )"])


def frame_source(pulses, frames):
    """The differential source with a pulse in each frame of pulses ({frame: amplitude}), or a
    quiet one.

    ngspice looks a PWL value up by walking its points from the first, so one source with
    hundreds of pulses makes a run quadratic in their number. The pulses are therefore spread
    over sources of PULSES_A_SOURCE pulses in series, each flat outside its own pulses.
    """
    pulses = dict(pulses or {})
    stray = sorted(frame for frame in pulses if not 0 <= frame < frames)
    if stray:
        raise ValueError(f"pulses in frames outside 0 to {frames - 1}: {stray[:5]}")
    if not pulses:
        return "vgen_p src_p 0 {cm}\nvgen_n src_n 0 {cm}".format(cm=number(COMMON_MODE_V))
    ordered = sorted(pulses)
    groups = [ordered[start:start + PULSES_A_SOURCE] for start in range(0, len(ordered), PULSES_A_SOURCE)]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        for index, group in enumerate(groups):
            samples = pulse_train([(pulses[frame], frame_peak(frame)) for frame in group])
            high = f"src_{side}" if index == 0 else f"gen_{side}{index}"
            low = f"gen_{side}{index + 1}" if index + 1 < len(groups) else "0"
            level = COMMON_MODE_V if index == 0 else 0.0
            lines.append(source_lines(f"vgen_{side}{index}", high, low, level, sign, samples))
    return "\n".join(lines)


def frame_noise(noise, frames):
    record = [0.0] * frames if noise is None else list(noise)
    if len(record) != frames:
        raise ValueError(f"the noise record holds {len(record)} values for {frames} frames")
    return record


def swap_line(text, old, new):
    if text.count(old + "\n") != 1:
        raise ValueError(f"line {old!r} is not in the deck exactly once")
    return text.replace(old + "\n", new + "\n")


def offset_line(offset):
    """The squarer's offset input, a number or PWL points (s, V)."""
    if isinstance(offset, (int, float)) and not isinstance(offset, bool):
        if not math.isfinite(offset):
            raise ValueError(f"offset is not finite: {offset!r}")
        return f"voff off 0 {number(offset)}"
    points = [(float(time), float(value)) for time, value in offset]
    if not points or not all(math.isfinite(time) and math.isfinite(value) for time, value in points):
        raise ValueError("the offset waveform must hold finite points")
    if points[0][0] != 0 or any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError("the offset waveform must start at time zero and rise in time")
    return pwl("voff", "off", points)


def frame_reads(frames):
    """Control lines printing vod_N and q_N of each frame."""
    lines = []
    for frame in frames:
        lines += [f"meas tran vod_{frame} find vout at={number(frame_start(frame) + SAMPLE_S)}",
                  f"meas tran q_{frame} find v(q) at={number(frame_start(frame + 1) - READ_Q_BEFORE_END_S)}"]
    return lines


def frames_deck(params, frames, pulses=None, offset=0.0, codes=(64, 32, 0), noise=None, threshold=0.012,
                vdd=1.8, model_dir=MODEL_DIR):
    """The model chain over many frames at fixed codes with the threshold applied: a pulse
    peaking 10 ns into the window of each frame in pulses ({frame: amplitude}), and one noise
    value a frame at the comparator. Prints vod_N, the end-of-window output of frame N (V), and
    q_N, the comparator's level at the end of frame N (V)."""
    checked(params)
    if frames < 1:
        raise ValueError(f"need at least one frame, not {frames}")
    record = frame_noise(noise, frames)
    lines = ["* Jured model chain, frames at fixed codes", *load_lines(model_dir), "",
             chain(params, vdd, frame_source(pulses, frames), 0.0, threshold), "",
             "* trim codes", code_levels(*codes, vdd), "",
             "* frame timing, threshold applied",
             pwl("vrst", "rst", frame_wave(RESET_CYCLES, frames, vdd)),
             pwl("vint", "int", frame_wave(WINDOW_CYCLES, frames, vdd)),
             pwl("vstb", "stb", frame_wave(STROBE_CYCLES, frames, vdd)),
             "vcal cal 0 0", "",
             "* comparator noise, one value a frame", pwl("vnoise", "noise", noise_points(record)), "",
             ".control", "set num_threads=1", "save o_p o_n q",
             f"tran 5p {number(frame_start(frames))} 0 0.5n",
             "let vout = v(o_p) - v(o_n)", *frame_reads(range(frames)),
             ".endc", ".end", ""]
    return swap_line("\n".join(lines), "voff off 0 0", offset_line(offset))


def frame_readings(values, frames, vdd=1.8, margins=None):
    """The end-of-window outputs (V) and the decisions (0 or 1) of the given frames. A frame
    not printed fails, and so does a comparator level between the rails unless margins
    ({frame: output plus noise less threshold, V}) puts that frame within SOFT_MARGIN_V."""
    frames = list(frames)
    outputs = need(values, [f"vod_{frame}" for frame in frames])
    levels = need(values, [f"q_{frame}" for frame in frames])
    decisions = []
    for frame, level in zip(frames, levels):
        if abs(level) <= LEVEL_TOLERANCE * vdd:
            decisions.append(0)
        elif abs(level - vdd) <= LEVEL_TOLERANCE * vdd:
            decisions.append(1)
        elif margins is not None and abs(margins[frame]) <= SOFT_MARGIN_V:
            decisions.append(int(margins[frame] > 0))
        else:
            raise ValueError(f"frame {frame}: the comparator reads {level:.4g} V, not a decision")
    return outputs, decisions


def undecided_frames(values, frames, vdd=1.8):
    """The frames whose comparator level lies between the rails."""
    frames = list(frames)
    levels = need(values, [f"q_{frame}" for frame in frames])
    return [frame for frame, level in zip(frames, levels)
            if abs(level) > LEVEL_TOLERANCE * vdd and abs(level - vdd) > LEVEL_TOLERANCE * vdd]


def settle_frames(path):
    """The controller's default settling wait, as its source declares it."""
    found = re.findall(r"parameter\s+int\s+SETTLE_FRAMES\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"SETTLE_FRAMES is declared {len(found)} times in {path}")
    return int(found[0])


def search_starts(recal):
    """The frames in which each search's wait begins: frame 0, and the frame after each recal
    frame, since the controller restarts at the end of the frame in which recal rose."""
    recal = sorted(recal)
    if any(frame < 0 for frame in recal) or len(set(recal)) != len(recal):
        raise ValueError(f"recal frames must be distinct and not negative: {recal}")
    return [0] + [frame + 1 for frame in recal]


def sequence_deck(params, frames, offset, pulses=None, noise=None, recal=(), reads=(), threshold=0.012,
                  vdd=1.8, wait=SETTLE_FRAMES, model_dir=MODEL_DIR, controller=CONTROLLER, rtl=RTL):
    """The model chain under the controller for a number of frames: off a number or PWL points
    (s, V), recal high over each frame in recal from 20 ns into it, and pulses and noise as in
    frames_deck. wait is the controller build's SETTLE_FRAMES. For the Kth search (K from 1)
    prints done_frame_K, the frame in which cal_done rose for the Kth time, and coarse_K, fine_K,
    half_K and cal_rail_K, read in the frame that the controller's source gives for it; vod_N
    and q_N for each frame in reads."""
    checked(params, TRIM_WEIGHTS)
    if not Path(controller).is_file():
        raise FileNotFoundError(f"{controller} is missing: run make model")
    record = frame_noise(noise, frames)
    done = [start + search_frames(rtl) - SETTLE_FRAMES + wait for start in search_starts(recal)]
    late = [frame for frame in list(done) + list(reads) if not 0 <= frame < frames]
    if late:
        raise ValueError(f"frames {late[:5]} lie outside the {frames} frames run")
    early = [frame for frame, previous in zip(sorted(recal), done) if frame < previous]
    if early:
        raise ValueError(f"recal in frame {early[0]} falls before the search that it would restart has ended")

    recal_points = [(0.0, 0.0)]
    for frame in sorted(recal):
        rise = frame_start(frame) + NOISE_STEP_S
        recal_points += [(rise, 0.0), (rise + EDGE_S, vdd), (rise + FRAME_S, vdd), (rise + FRAME_S + EDGE_S, 0.0)]
    loop = controller_loop(vdd, controller)
    loop = swap_line(loop, "vrecal recal 0 0", pwl("vrecal", "recal", recal_points))

    coarse_sum = " + ".join(f"v(c{bit})*{2 ** bit}" for bit in range(COARSE_BITS - 1, -1, -1))
    fine_sum = " + ".join(f"v(t{bit})*{2 ** bit}" for bit in range(FINE_BITS - 1, -1, -1))
    control = [".control", "set num_threads=1",
               "save o_p o_n q done rail h c6 c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0",
               f"tran {'5p' if pulses else '0.1n'} {number(frame_start(frames))} 0 0.5n",
               "let vout = v(o_p) - v(o_n)",
               f"let ccode = ({coarse_sum})/{number(vdd)}",
               f"let fcode = ({fine_sum})/{number(vdd)}"]
    for search, frame in enumerate(done, 1):
        read_at = number(frame_start(frame) + WINDOW_CYCLES[0] * CLOCK_S)
        control += [f"meas tran t_done_{search} when v(done)={number(vdd / 2)} rise={search}",
                    f"let done_frame_{search} = floor((t_done_{search} - {number(FIRST_EDGE_S)})/{number(FRAME_S)})",
                    f'echo "done_frame_{search} = $&done_frame_{search}"',
                    f"meas tran coarse_{search} find ccode at={read_at}",
                    f"meas tran fine_{search} find fcode at={read_at}",
                    f"meas tran half_v_{search} find v(h) at={read_at}",
                    f"meas tran rail_v_{search} find v(rail) at={read_at}",
                    f"let half_{search} = half_v_{search}/{number(vdd)}",
                    f"let cal_rail_{search} = rail_v_{search}/{number(vdd)}",
                    f'echo "half_{search} = $&half_{search}"', f'echo "cal_rail_{search} = $&cal_rail_{search}"']
    control += frame_reads(sorted(set(reads))) + [".endc", ".end", ""]

    lines = ["* Jured model chain, controller over a sequence", *load_lines(model_dir), "",
             chain(params, vdd, frame_source(pulses, frames), 0.0, threshold), "",
             loop, "* comparator noise, one value a frame", pwl("vnoise", "noise", noise_points(record)), "",
             *control]
    return swap_line("\n".join(lines), "voff off 0 0", offset_line(offset))


def sequence_codes(values, recal=(), wait=SETTLE_FRAMES, rtl=RTL):
    """The end codes of every search of a sequence run, whole numbers, with the frame in which
    each search ended; fails when cal_done rose in another frame than the controller's source
    gives, or a code is not a clean logic level."""
    done = [start + search_frames(rtl) - SETTLE_FRAMES + wait for start in search_starts(recal)]
    searches = []
    for search, expected in enumerate(done, 1):
        names = [f"{name}_{search}" for name in ("done_frame", "coarse", "fine", "half", "cal_rail")]
        found = dict(zip(names, need(values, names)))
        if found[f"done_frame_{search}"] != expected:
            raise ValueError(f"cal_done rose for search {search} in frame {found[names[0]]:g}, expected {expected}")
        codes = {"done_frame": expected}
        for name in ("coarse", "fine", "half", "cal_rail"):
            value = found[f"{name}_{search}"]
            whole = round(value)
            if abs(value - whole) > 0.01:
                raise ValueError(f"{name} of search {search} reads {value:.4g}, not a whole code")
            codes[name] = whole
        searches.append(codes)
    return searches
