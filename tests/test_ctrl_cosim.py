import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "brudiv_ctrl_cosim.vvp"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

VDD = 1.8
EDGE = 0.1
PERIOD = 10.0
FIRST_RISE = 5.0
STOP = 400.0
HIGH_MIN = 1.6
LOW_MAX = 0.2

OUTPUTS = ["inj_en", "en", "trim4", "trim3", "trim2", "trim1", "trim0"]
RESET = "0010000"

# frames start on a falling clock edge (ns from the start of the transient)
FRAMES = [
    (40.0, "1101011"),
    (130.0, "001010"),
    (210.0, "00100100"),
    (310.0, "0110100"),
]

LOG_ERRORS = re.compile(r"error|warning|failed|unable|mismatched", re.IGNORECASE)
RESULT = re.compile(r"^(\w+)\s+=\s+(\S+)(?:\s+at=\s*\S+)?\s*$", re.MULTILINE)


def pwl(initial, changes):
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return "pwl(" + " ".join(f"{time:g}n {volts:g}" for time, volts in points) + ")"


def load_edge(start, bits):
    return start + PERIOD * len(bits) + FIRST_RISE


def frame_sources():
    chip_select = []
    data = []
    for start, bits in FRAMES:
        chip_select += [(start, 0.0), (start + PERIOD * len(bits), VDD)]
        data += [(start + PERIOD * index, VDD * int(bit)) for index, bit in enumerate(bits)]
    return pwl(VDD, chip_select), pwl(0.0, data)


def windows():
    # a window closes just before a load edge and opens 1 ns after it
    first_edge = load_edge(*FRAMES[0])
    last_edge = load_edge(*FRAMES[3])
    return [
        ("reset", 2.0, first_edge - EDGE, RESET),
        ("frame1", first_edge + 1.0, last_edge - EDGE, FRAMES[0][1]),
        ("frame4", last_edge + 1.0, STOP, FRAMES[3][1]),
    ]


def edges():
    return [
        ("inj_en_rise", "when v(inj_en)=0.9 rise=1", load_edge(*FRAMES[0])),
        ("en_rise", "when v(en)=0.9 rise=1", load_edge(*FRAMES[0])),
        ("inj_en_fall", "when v(inj_en)=0.9 fall=1", load_edge(*FRAMES[3])),
    ]


def measures():
    lines = []
    for label, start, stop, _ in windows():
        for name in OUTPUTS:
            for kind in ("min", "max"):
                lines.append(f"meas tran {label}_{name}_{kind} {kind} v({name}) from={start:g}n to={stop:g}n")
    for label, condition, _ in edges():
        lines.append(f"meas tran {label} {condition}")
    return lines


def deck():
    chip_select, data = frame_sources()
    buffers = "\n".join(
        f"xbuf_{name} {name}_b 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\ncload_{name} {name} 0 5f"
        for name in OUTPUTS
    )
    digital_outputs = " ".join(f"{name}_d" for name in OUTPUTS)
    analog_outputs = " ".join(f"{name}_b" for name in OUTPUTS)
    control = "\n".join(measures())
    return f"""brudiv_ctrl co-simulation with sky130_fd_sc_hd__buf_2 output buffers
.lib {MODELS} tt
.include {CELLS}

vvdd vdd 0 {VDD}
vclk clk 0 pulse(0 {VDD} {FIRST_RISE:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)
vrst_n rst_n 0 {pwl(0.0, [(20.0, VDD)])}
vcsb csb 0 {chip_select}
vsdi sdi 0 {data}

* equal thresholds keep clk out of x, which the rtl would see as a second rising edge
astimulus [clk rst_n csb sdi] [clk_d rst_n_d csb_d sdi_d] stimulus_bridge
.model stimulus_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

actrl [clk_d rst_n_d csb_d sdi_d] [{digital_outputs}] ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["brudiv_ctrl_cosim.vvp"] delay=10p

aoutputs [{digital_outputs}] [{analog_outputs}] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2:g} input_load=1f t_rise=50p t_fall=50p

{buffers}

.control
set num_threads=1
tran 20p {STOP:g}n
{control}
.endc
.end
"""


def run_ngspice(run_dir):
    subprocess.run(["make", "-C", str(ROOT), "all"], check=True)
    for required in (VVP, MODELS, CELLS):
        if not required.is_file():
            raise FileNotFoundError(required)

    # link the image under a lower-case name because ngspice lowers the case of sim_args
    (run_dir / "brudiv_ctrl_cosim.vvp").symlink_to(VVP)
    (run_dir / "ctrl.cir").write_text(deck())

    run = subprocess.run(
        ["ngspice", "-b", "ctrl.cir"], cwd=run_dir, capture_output=True, text=True, timeout=300
    )
    log = run.stdout + run.stderr
    (run_dir / "ctrl.log").write_text(log)
    assert run.returncode == 0, log

    problems = [line for line in log.splitlines() if LOG_ERRORS.search(line)]
    assert not problems, "\n".join(problems)

    return log


def test_ctrl_cosim_frames(tmp_path):
    log = run_ngspice(tmp_path)

    expected = [line.split()[2] for line in measures()]
    results = {}
    for name, value in RESULT.findall(log):
        if name.lower() in expected:
            results[name.lower()] = float(value)
    missing = [name for name in expected if name not in results]
    assert not missing, f"measures missing from the log: {missing}"
    unknown = [name for name in expected if not math.isfinite(results[name])]
    assert not unknown, f"measures without a finite value: {unknown}"

    wrong = []
    for label, start, stop, bits in windows():
        for name, bit in zip(OUTPUTS, bits):
            low = results[f"{label}_{name}_min"]
            high = results[f"{label}_{name}_max"]
            if bit == "1" and low < HIGH_MIN:
                wrong.append(f"{name} fell to {low:.3f} V in {start:g}-{stop:g} ns, expected high")
            if bit == "0" and high > LOW_MAX:
                wrong.append(f"{name} rose to {high:.3f} V in {start:g}-{stop:g} ns, expected low")
    for label, _, edge in edges():
        time = results[label] * 1e9
        if not edge < time < edge + 1.0:
            wrong.append(f"{label} at {time:.3f} ns, expected within 1 ns after the clock edge at {edge:g} ns")
    assert not wrong, "\n".join(wrong)
