# ----------------------------------------------------------------------------
# model_bench.py  block runs, the model, and the transistor step
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from citron import model

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
LOADS = ["0", "0.0001", "0.001", "0.01", "0.05"]
SAMPLES = range(1, 31)
STEP_AT = 10e-6


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def write_deck(name, folder, header, netlist, values=None):
    """The deck from benches/model with this corner's header and netlist."""
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header))
    text = text.replace("$SIGNOFF_NETLIST", str(netlist))
    text = text.replace("$ROOT", str(ROOT))
    for key, value in (values or {}).items():
        text, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value:.6g}", text,
                              flags=re.M)
        if count != 1:
            raise RunError(f"{name}.sp: no .param {key} to set")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def run_deck(path):
    """ngspice in the deck's folder; any error or missing output fails."""
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, text=True,
                          capture_output=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise RunError(f"{path.name}: ngspice exited with {done.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I) and "Reference value" not in line:
            raise RunError(f"{path.name}: {line.strip()}")
    return log


def sample_header(header, folder, seed):
    """The corner's header with mismatch on and its own seed.

    ngspice keeps the first seed that it reads, so each sample takes a copy of
    the header with the seed line and the mismatch switch replaced.
    """
    text = Path(header).read_text()
    text, seeds = re.subn(r"^\.option seed=\S*", f".option seed={seed}", text, flags=re.M)
    text, switches = re.subn(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text, flags=re.M)
    if seeds != 1 or switches != 1:
        raise RunError("the header has no single seed line and mismatch switch to set")
    path = Path(folder) / f"header_{seed}.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_columns(path, vectors, complex_values=True):
    """Sweep and vectors from one wrdata file, checked."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path.name}: missing")
    width = 3 if complex_values else 2
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise RunError(f"{path.name}: entry that is not a number")
    if data.shape[0] < 3 or data.shape[1] != width * vectors:
        raise RunError(f"{path.name}: expected {width * vectors} columns of three or more rows")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path.name}: entry that is not finite")
    sweep = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(sweep, data[:, width * k]):
            raise RunError(f"{path.name}: the sweep columns differ")
    if np.any(np.diff(sweep) <= 0):
        raise RunError(f"{path.name}: the sweep must rise")
    if complex_values:
        return sweep, [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(vectors)]
    return sweep, [data[:, width * k + 1] for k in range(vectors)]


def read_tagged(log, tag, count):
    """Rows of numbers that the deck echoed after a tag."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise RunError(f"unreadable {tag} line: {line.strip()}")
            if len(values) != count or not np.all(np.isfinite(values)):
                raise RunError(f"{tag} line needs {count} numbers: {line.strip()}")
            rows.append(values)
    if not rows:
        raise RunError(f"no {tag} line")
    return rows


def undershoot(time, vout):
    """Drop below the level just before the step, as the load-step testbench takes it."""
    after = time >= STEP_AT
    if time[0] > STEP_AT - 2e-6 or not after.any():
        raise RunError("the step run does not span the step")
    level = np.interp(STEP_AT - 0.1e-6, time, vout)
    drift = abs(level - np.interp(STEP_AT - 2e-6, time, vout)) / 1.9e-6
    if drift > 0.5:
        raise RunError(f"output not settled before the step ({drift:.3g} V/s)")
    return level - vout[after].min()


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
def block_figures(folder, log):
    """Divider, amplifier, buffer and output figures at each load."""
    points = {f"{row[0]:g}": row[1:] for row in read_tagged(log, "op", 7)}
    figures = {}
    for load in LOADS:
        if f"{float(load):g}" not in points:
            raise RunError(f"no operating point at {load} A")
        vout, fb, ea, gate, vin, divider_current = points[f"{float(load):g}"]
        frequency, (fb_ac, ea_ac, gate_ac, vout_ac) = read_columns(folder / f"gains_{load}", 4)
        frequency_ea, (z_ea, _) = read_columns(folder / f"zea_{load}", 2)
        frequency_s, (vin_s, _, _, vout_s) = read_columns(folder / f"supply_{load}", 4)
        if not (np.array_equal(frequency, frequency_ea) and np.array_equal(frequency, frequency_s)):
            raise RunError(f"the AC runs at {load} A have different frequency points")

        low = frequency <= 3e6
        ro, c1, rd, cd = model.fit_damped_node(frequency[low], z_ea[low])
        transconductance = ea_ac / fb_ac / z_ea
        buffer = gate_ac / ea_ac
        figures[load] = dict(
            vout=vout, fb=fb, ea=ea, gate=gate, vin=vin, divider_current=divider_current,
            beta=float(np.real(fb_ac[0])),
            gm=float(np.median(np.abs(transconductance[frequency <= 1e5]))),
            mirror_pole_hz=model.pole_from_phase(frequency, transconductance),
            ro=ro, c1=c1, rd=rd, cd=cd,
            buffer_gain=float(np.abs(buffer[0])),
            gate_pole_hz=model.fit_single_pole(frequency, buffer)[1],
            frequency=frequency,
            supply_open=vout_s / vin_s,
        )
    return figures


def pass_figures(folder):
    """Pass device curve and its output resistance at each gate voltage."""
    gate, (middle,) = read_columns(folder / "pass_mid", 1, complex_values=False)
    gate_low, (low,) = read_columns(folder / "pass_low", 1, complex_values=False)
    gate_high, (high,) = read_columns(folder / "pass_high", 1, complex_values=False)
    if not (np.array_equal(gate, gate_low) and np.array_equal(gate, gate_high)):
        raise RunError("the pass device sweeps have different gate points")
    # near and past VIN the current is leakage and no longer falls with the gate
    falling = np.nonzero(np.diff(middle) >= 0)[0]
    end = falling[0] + 1 if len(falling) else len(gate)
    gate, middle, low, high = gate[:end], middle[:end], low[:end], high[:end]
    conductance = (low - high) / 0.04
    if np.any(conductance <= 0):
        raise RunError("the pass device current does not fall as VOUT rises")
    return model.PassDevice(gate, middle), gate, conductance


def rate_figures(folder):
    """Fastest fall of ea in the rate run, and of the gate in the slew run."""
    time, (ea, gate) = read_columns(folder / "rate", 2, complex_values=False)
    ea_rate = -np.gradient(ea, time).min()
    gate_rate = -np.gradient(gate, time).min()
    if ea_rate <= 0 or gate_rate <= 0:
        raise RunError("the rate run shows no fall of ea or the gate")
    return ea_rate, gate_rate


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        esr = float(os.environ["SIGNOFF_ESR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: bench environment: {error}", file=sys.stderr)
        return 1
    # The header sets the row's esr before the configuration's defaults
    # include, which sets it again, so the row's value is restated last.
    row_header = folder / "header_row.spice"
    row_header.write_text(header.read_text() + f"\n.param esr = {esr!r}\n")
    try:
        figures = evaluate(folder, row_header, netlist, esr, vdd)
    except (RunError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def evaluate(folder, header, netlist, esr, vdd):
    blocks_log = run_deck(write_deck("blocks", folder, header, netlist))
    blocks = block_figures(folder, blocks_log)
    run_deck(write_deck("pass", folder, header, netlist))
    device, sweep, output_conductance = pass_figures(folder)
    for load in LOADS:
        if not sweep[0] <= blocks[load]["gate"] <= sweep[-1]:
            raise RunError(f"the gate at {load} A lies outside the pass device sweep")
    idle = blocks["0"]
    run_deck(write_deck("rate", folder, header, netlist, {"ea_idle": idle["ea"]}))
    ea_rate, gate_rate = rate_figures(folder)
    run_deck(write_deck("noise", folder, header, netlist))
    noise_frequency, (gate_noise,) = read_columns(folder / "gate_noise", 1, complex_values=False)

    mismatch = []
    for seed in SAMPLES:
        sample_folder = folder / f"sample_{seed}"
        sample_folder.mkdir(exist_ok=True)
        log = run_deck(write_deck("mismatch", sample_folder,
                                  sample_header(header, sample_folder, seed), netlist))
        mismatch.append(read_tagged(log, "sample", 3)[0])
    nominal_log = run_deck(write_deck("mismatch", folder, header, netlist))
    ea_balance, gain, ratio = read_tagged(nominal_log, "sample", 3)[0]

    run_deck(write_deck("step", folder, header, netlist))
    time, (vout_step,) = read_columns(folder / "step", 1, complex_values=False)
    transistor_undershoot = undershoot(time, vout_step)

    # blocks at each load
    result = {}
    margins = {}
    for load in LOADS:
        point = blocks[load]
        amp = model.Amplifier(point["gm"], point["ro"], point["c1"], point["rd"], point["cd"],
                              ea_rate * point["c1"], point["mirror_pole_hz"])
        buf = model.Buffer(point["buffer_gain"], point["gate_pole_hz"], gate_rate)
        gm_pass = device.gm_at(point["gate"])
        conductance = np.interp(point["gate"], sweep, output_conductance)
        out = model.Output(r=1 / (conductance + point["divider_current"] / point["vout"]), esr=esr)
        loop = model.loop_gain(point["beta"], amp, buf, gm_pass, out)
        frequency = point["frequency"]
        crossover, margin = model.margins(loop(2j * np.pi * frequency), frequency)
        margins[load] = margin
        point.update(amp=amp, buf=buf, out=out, loop=loop, gm_pass=gm_pass)
        tag = f"{float(load) * 1e3:g}ma".replace(".", "p")
        result[f"model_pm_deg_{tag}"] = margin
        result[f"model_fu_hz_{tag}"] = crossover

    worst_load, worst_margin = model.least(margins)
    result["model_pm_deg"] = worst_margin
    result["model_pm_load_ma"] = float(worst_load) * 1e3

    # poles at no load and 50 mA
    for load in ("0", "0.05"):
        point = blocks[load]
        tag = f"{float(load) * 1e3:g}ma".replace(".", "p")
        amp_poles = np.sort(np.abs(model.ea_node_tf(point["amp"]).poles())) / (2 * np.pi)
        output_poles = np.abs(model.output_tf(point["out"]).poles()) / (2 * np.pi)
        result[f"model_f2_hz_{tag}"] = amp_poles[0]
        result[f"model_ea_node_pole_hz_{tag}"] = amp_poles[1]
        result[f"model_mirror_pole_hz_{tag}"] = point["amp"].mirror_pole_hz
        result[f"model_gate_pole_hz_{tag}"] = point["buf"].pole_hz
        result[f"model_output_pole_hz_{tag}"] = float(np.min(output_poles))

    # load step from the no-load point
    swing = model.Swing([blocks[load]["ea"] for load in LOADS],
                        [blocks[load]["amp"] for load in LOADS],
                        [blocks[load]["buf"] for load in LOADS], idle["ea"])
    step_time, step_vout, drop = model.load_step(idle["beta"], swing, device, idle["gate"],
                                                 idle["out"])
    np.savetxt(folder / "model_step", np.column_stack([step_time, step_vout]))
    result["model_undershoot_mv"] = drop * 1e3
    result["transistor_undershoot_mv"] = transistor_undershoot * 1e3
    result["undershoot_error_pct"] = abs(drop - transistor_undershoot) / transistor_undershoot * 100

    # supply rejection and noise at 50 mA
    heavy = blocks["0.05"]
    psr = model.closed_loop(heavy["supply_open"], heavy["loop"], heavy["frequency"])
    result["model_psr_db"] = -20 * np.log10(np.abs(np.interp(1e4, heavy["frequency"], psr)))
    density = np.abs(model.closed_loop(
        gate_noise * heavy["gm_pass"] * model.output_tf(heavy["out"])(2j * np.pi * noise_frequency),
        heavy["loop"], noise_frequency))
    result["model_noise_uvrms"] = model.integrated_rms(noise_frequency, density) * 1e6

    # errors
    result["amp_gain_db"] = 20 * np.log10(gain)
    result["systematic_offset_mv"] = (idle["ea"] - ea_balance) / gain * 1e3
    regulation = {load: model.load_regulation(idle["beta"], swing, device, idle["gate"],
                                              float(load)) for load in LOADS}
    result["model_load_regulation_mv"] = regulation["0.05"] * 1e3
    result["op_load_regulation_mv"] = (blocks["0.05"]["vout"] - idle["vout"]) * 1e3
    line = np.abs(model.closed_loop(idle["supply_open"][:1], idle["loop"], idle["frequency"][:1]))[0]
    result["model_line_regulation_mv_per_v"] = line * 1e3
    shifts = [regulation[load] + line * (supply - vdd)
              for load in LOADS for supply in (1.62, 1.98)]
    offsets = [-(sample[0] - ea_balance) / sample[1] for sample in mismatch]
    ratios = [sample[2] for sample in mismatch]
    nominal = 0.6 / ratio + (idle["ea"] - ea_balance) / gain / ratio
    low, high, sigma = model.output_band(nominal, shifts, offsets, ratios, ratio)
    result["model_vout_sigma_mv"] = sigma * 1e3
    result["model_vout_low_v"] = low
    result["model_vout_high_v"] = high
    return result


if __name__ == "__main__":
    sys.exit(main())
