"""Model bench: fit the Verilog-A model to the blocks at one corner, then hold
it to the transistors on bandwidth and run its PRBS eye.

Run by signoff at each corner (bench `model`), in $SIGNOFF_DIR, with the
corner's header and cells. Prints bw_err_pct and model_eye_mv among others.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import model_fit, prbs  # noqa: E402
from meas.eye import inner_eye  # noqa: E402
from meas.waveform import WaveformError, read_table  # noqa: E402
from model import card, ngspice  # noqa: E402


class BenchError(RuntimeError):
    pass


NODES = ["pd", "out_m", "in_d", "out_d", "pa_p", "pa_n", "outp", "outn"]
# the four-port: each TIA's input and output
PORTS = ["pd", "out_m", "in_d", "out_d"]
AC_SWEEP = "dec 20 100k 2g"
NOISE_SWEEP = "dec 20 10k 300meg"
NOISE_BAND = (100e3, 35e6)
LOAD_F = 0.5e-12
POLE_BAND = 500e6

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run(folder, name, text):
    """Write and run one deck; its log must show no error."""
    (folder / f"{name}.sp").write_text(text)
    return ngspice.run(folder, f"{name}.sp")


def frontend(env):
    """The product in its bench, benches/frontend.inc with paths made whole."""
    text = (ROOT / "benches" / "frontend.inc").read_text().replace("$ROOT", str(ROOT))
    return f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{text}"


def model_frontend(env, card_path):
    return f"""\
.include {env['SIGNOFF_HEADER']}
.include {ROOT}/benches/photodiode.inc
.include {card_path}
xpd pd j 0 photodiode cd={{cd}}
nfe pd outp outn regainlift_fit
cloadp outp 0 {LOAD_F}
cloadn outn 0 {LOAD_F}
"""


def complex_columns(table, names):
    return {name: table[f"re_{name}"] + 1j * table[f"im_{name}"] for name in names}


# the blocks about their operating point

def blocks(folder, env):
    """Operating point and the four port responses of the two TIAs."""
    lets = "\n".join(f"let re_{node} = real(v({node}))\nlet im_{node} = imag(v({node}))"
                     for node in NODES)
    columns = " ".join(f"re_{node} im_{node}" for node in NODES)
    sweeps = []
    for port in PORTS:
        switch = "\n".join(f"alter iport_{other} acmag={1 if other == port else 0}"
                           for other in PORTS)
        sweeps.append(f"{switch}\nac {AC_SWEEP}\n{lets}\nwrdata blocks_{port}.txt {columns}")
    probes = [(node, f"v({node})") for node in NODES] + [("os", "v(outp) - v(outn)")]
    op_lines = "\n".join(f"let op_{name} = {probe}\necho \"op_{name} = $&op_{name}\""
                         for name, probe in probes)
    sources = "\n".join(f"iport_{port} 0 {port} dc 0 ac 0" for port in PORTS)
    output = run(folder, "blocks", f"""\
* model bench: the blocks, both loops closed, ports driven in turn
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/benches/reference.inc
.include {ROOT}/benches/loads.inc
.include {ROOT}/cells/regainlift.spice
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
iset 0 nref dc 20u
xref nref iref 0 bench_mirror
xnodes pd pd out_m in_d in_d out_d pa_p pa_n outp outn vc vc rxd en iref vdd 0 regainlift_nodes
xloads outp outn rxd vdd 0 pin_loads
{sources}
.control
set wr_singlescale
set wr_vecnames
op
{op_lines}
{chr(10).join(sweeps)}
.endc
.end
""")
    op = {}
    for name, _ in probes:
        match = re.search(rf"^op_{name} = (\S+)", output, re.M)
        if not match:
            raise BenchError(f"blocks: no operating point op_{name} in blocks.log")
        op[name] = float(match.group(1))
    wanted = [f"{part}_{node}" for node in NODES for part in ("re", "im")]
    responses = {}
    for port in PORTS:
        table = read_table(folder / f"blocks_{port}.txt", ["frequency"] + wanted, min_rows=20)
        responses[port] = complex_columns(table, NODES)
        freq = table["frequency"]
    return freq, op, responses


def parameters(freq, op, responses, vdd):
    impedance = np.stack([np.stack([responses[column][row] for column in PORTS], axis=1)
                          for row in PORTS], axis=1)
    y = model_fit.admittance(impedance)
    main = model_fit.core(freq, y)
    dummy = model_fit.core(freq, y[:, [2, 3, 0, 1]][:, :, [2, 3, 0, 1]])
    drive = responses["pd"]
    tia = drive["out_m"] - drive["out_d"]
    postamp = drive["pa_p"] - drive["pa_n"]
    output = drive["outp"] - drive["outn"]
    a_pa, f_pa = model_fit.single_pole(freq, postamp / tia, POLE_BAND)
    a_buf, f_buf = model_fit.single_pole(freq, output / postamp, POLE_BAND)
    c_replica = dummy["c_in"] - main["c_in"]
    if c_replica <= 0:
        raise BenchError(f"the dummy's input has {-c_replica * 1e15:.1f} fF less than the main's")
    fit = dict(main)
    fit.update({
        "v_in0": op["pd"], "v_out0": op["out_m"], "vdd": vdd,
        "c_replica": c_replica,
        "a_pa": a_pa, "f_pa": f_pa, "v_pa_max": op["pa_p"] + op["pa_n"],
        "a_buf": a_buf, "f_buf": f_buf,
        "v_cm": 0.5 * (op["outp"] + op["outn"]), "v_os": op["os"],
    })
    return fit, dummy


# input-referred noise of the transistors

def transistor_noise(folder, env):
    run(folder, "noise_transistors", f"""\
* model bench: input-referred noise of the transistors
{frontend(env)}
ipd j 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) ipd {NOISE_SWEEP}
setplot noise1
let density = inoise_spectrum
wrdata noise_transistors.txt density
.endc
.end
""")
    table = read_table(folder / "noise_transistors.txt", ["frequency", "density"], min_rows=20)
    return table["frequency"], table["density"]


# transistors and model side by side

def ac_records(folder, env, card_path):
    sweep = "dec 40 10k 2g"
    body = f"""\
.control
set wr_singlescale
set wr_vecnames
ac {sweep}
let zt = db(v(outp) - v(outn))
wrdata {{record}} zt
.endc
.end
"""
    run(folder, "ac_transistors", f"* model bench: transistors' Z_T\n{frontend(env)}"
        f"ipd j 0 dc 0 ac 1\n" + body.format(record="ac_transistors.txt"))
    run(folder, "ac_model", f"* model bench: the model's Z_T\n{model_frontend(env, card_path)}"
        f"ipd j 0 dc 0 ac 1\n" + body.format(record="ac_model.txt"))
    results = {}
    for name in ("transistors", "model"):
        table = read_table(folder / f"ac_{name}.txt", ["frequency", "zt"], min_rows=20)
        results[name] = model_fit.bandwidth(table["frequency"], table["zt"])
    return results


def model_noise(folder, env, card_path):
    low, high = NOISE_BAND
    run(folder, "noise_model", f"""\
* model bench: the model's input-referred noise
{model_frontend(env, card_path)}
ipd j 0 dc 0 ac 1
.control
noise v(outp,outn) ipd dec 40 {low:g} {high:g}
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "model_in_rms_na = $&in_rms_na"
.endc
.end
""")
    match = re.search(r"^model_in_rms_na = (\S+)", (folder / "noise_model.log").read_text(), re.M)
    if not match:
        raise BenchError("noise_model: no input noise in noise_model.log")
    return float(match.group(1))


def model_eye(folder, env, card_path):
    run(folder, "prbs_model", f"""\
* model bench: noiseless PRBS7 eye of the model, 50 Mb/s, 0/10 uA
{model_frontend(env, card_path)}
.include {ROOT}/benches/prbs7.inc
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 5.2u 0 0.1n
linearize
let vdiff = v(outp) - v(outn)
wrdata prbs_model.txt vdiff
.endc
.end
""")
    table = read_table(folder / "prbs_model.txt", ["time", "vdiff"], min_rows=1000)
    eye, _ = inner_eye(table["time"], table["vdiff"], prbs.sequence(),
                       prbs.LEAD_NS * 1e-9, prbs.BIT_NS * 1e-9)
    return eye


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        vdd = card.spice_number(env["SIGNOFF_VDD"])
        c_diode = card.spice_number(env["SIGNOFF_CD"])

        freq, op, responses = blocks(folder, env)
        fit, dummy = parameters(freq, op, responses, vdd)
        noise_freq, density = transistor_noise(folder, env)
        fit.update(model_fit.noise(noise_freq, density, fit["c_in"] + c_diode))
        card_path = folder / "model_params.inc"
        card.write(card_path, fit, card.parameters())

        bands = ac_records(folder, env, card_path)
        noise_na = model_noise(folder, env, card_path)
        eye = model_eye(folder, env, card_path)
    except (BenchError, WaveformError, model_fit.FitError, card.CardError,
            ngspice.NgspiceError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    zt_t, bw_t = bands["transistors"]
    zt_m, bw_m = bands["model"]
    figures = {
        "a0": fit["gm"] * fit["r_out"],
        "f_a_mhz": 1e-6 / (2 * np.pi * fit["r_out"] * fit["c_out"]),
        "f_gm_ghz": fit["f_gm"] * 1e-9,
        "r_f_kohm": fit["r_f"] * 1e-3,
        "c_f_ff": fit["c_f"] * 1e15,
        "c_in_ff": fit["c_in"] * 1e15,
        "c_replica_pf": fit["c_replica"] * 1e12,
        "c_oi_ff": fit["c_oi"] * 1e15,
        "c_oo_ff": fit["c_oo"] * 1e15,
        "dummy_a0": dummy["gm"] * dummy["r_out"],
        "a_pa": fit["a_pa"],
        "f_pa_mhz": fit["f_pa"] * 1e-6,
        "a_buf": fit["a_buf"],
        "f_buf_mhz": fit["f_buf"] * 1e-6,
        "v_os_mv": fit["v_os"] * 1e3,
        "zt_transistors_dbohm": zt_t,
        "zt_model_dbohm": zt_m,
        "bw_transistors_mhz": bw_t * 1e-6,
        "bw_model_mhz": bw_m * 1e-6,
        "bw_err_pct": 100 * (bw_m - bw_t) / bw_t,
        "model_in_rms_na": noise_na,
        "model_eye_mv": eye * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
