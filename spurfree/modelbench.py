import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import asdict
from pathlib import Path

from . import extract
from . import model as equations
from . import trace
from .harmonics import harmonics
from .rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CHANNEL = ROOT / "circuits" / "rx_channel.spice"
F0_HZ = equations.F0_HZ
THD_PERIODS = 14

# a run that would hang is cut off and fails, as any other failed run
RUN_LIMIT_S = 1800


class BenchError(Exception):
    pass


# the core deck's names for the channel's nets; a net that the deck leaves out is held at vss
CORE_NETS = {"tia_in": "in", "tia_out": "out", "buf": "buf", "bus": "bus", "vbp": "vbp", "vbpc": "vbpc",
             "vbn": "vbn", "vbb": "vbb", "pd": "pd", "oe": "oe", "iref": "iref", "vdd": "vdd", "vss": "vss"}


def wire_lines(channel=CHANNEL, nets=CORE_NETS):
    """The channel's capacitors (the wires between blocks, and the junction that extraction leaves
    out) on the block deck's own nets."""
    lines = []
    for line in channel.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith(("cw_", "cj_")):
            if len(fields) != 4:
                raise BenchError(f"cannot read the capacitor '{line}'")
            first, second = (nets.get(net, "vss") for net in fields[1:3])
            if first != second:
                lines.append(f"{fields[0].lower()} {first} {second} {fields[3]}")
    if not lines:
        raise BenchError(f"{channel} holds no wire capacitors")
    return lines


def spice_init(config):
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    return ["set num_threads=1", "set norefvalue"] + list(settings.get("spice", {}).get("init", []))


def compose(deck, header, netlist, preamble=()):
    """The deck with the corner's header, its cells and the preamble's lines in front, and its own
    includes made absolute."""
    title, _, body = deck.read_text().partition("\n")
    body = re.sub(
        r"^\.include\s+(\S+)",
        lambda match: f".include {(ROOT / match[1]).resolve()}",
        body,
        flags=re.MULTILINE | re.IGNORECASE,
    )
    lines = [title, f".include {header}", f".include {netlist}", *preamble]
    return "\n".join(lines) + "\n" + body


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=RUN_LIMIT_S,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {RUN_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{name}: {detail} (see {folder / (name + '.log')})")
    return log


def printed(log, name):
    """A value that the deck printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"expected one printed value of {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} was printed as '{found[0]}'") from None


def raw(folder, name):
    plots = read_raw(folder / f"{name}.raw")
    if len(plots) != 1:
        raise BenchError(f"{name}.raw holds {len(plots)} plots, not one")
    return plots[0]


def simulate(folder, header, netlist, config):
    (folder / ".spiceinit").write_text("\n".join(spice_init(config)) + "\n")
    wires = wire_lines()

    core_log = run(folder, "core", compose(DECKS / "core.sp", header, netlist, wires))
    tia_in = printed(core_log, "v(in)")
    run(
        folder,
        "select",
        compose(DECKS / "select.sp", header, netlist, [f".param tia_in_dc={tia_in:.6g}"]),
    )
    ac_log = run(folder, "channel_ac", compose(ROOT / "benches" / "ac.sp", header, netlist))
    run(folder, "channel_thd", compose(ROOT / "benches" / "thd.sp", header, netlist))
    return printed(ac_log, "zt35_db")


def build_model(folder, netlist, temperature_c):
    two_port = extract.TwoPort(raw(folder, "core_forward"), raw(folder, "core_reverse"))
    loop = extract.loop_parameters(
        two_port, raw(folder, "select_element"), raw(folder, "select_input")
    )
    buffer = extract.buffer_parameters(two_port, raw(folder, "core_bus"))
    text = Path(netlist).read_text()
    resistor = extract.feedback_resistor(text)
    bias = [f"xbias.{name}" for name in extract.devices_on(text, "bias", "vbb")]
    noise = extract.noise_parameters(
        two_port,
        raw(folder, "core_noise_out"),
        raw(folder, "core_noise_bus"),
        resistor,
        temperature_c,
        loop,
        bias,
    )
    distortion = extract.distortion_parameters(two_port, raw(folder, "core_tran"))
    return equations.Model(loop, buffer, noise, distortion)


def channel_thd(folder):
    plot = raw(folder, "thd")
    return harmonics(plot["time"], plot["v(bus)"], F0_HZ, THD_PERIODS)


def channel_buffer(folder):
    """What the buffer and output switch add in the channel's own transient, traced from
    tia_out to the bus as one stage."""
    nodes = (("tia_out", "v(xdut.tia_out)"), ("bus", "v(bus)"))
    _, stages = trace.load(folder / "thd.raw", folder / "thd_ac.raw", F0_HZ, THD_PERIODS,
                           nodes=nodes, stages=("buffer_and_switch",))
    return stages[0]


def db(value):
    return 20 * math.log10(abs(value))


def figures(result, zt35_transistors, thd_transistors, buffer_traced, seed):
    loop, buffer, noise, distortion = result.loop, result.buffer, result.noise, result.distortion
    s35 = equations.laplace(F0_HZ)
    zt35 = float(equations.transimpedance_db(result, F0_HZ))
    spectrum = equations.record_figures(equations.long_record(result, 0.5, seed=seed))
    noise_rms = equations.output_noise_rms(result)
    return {
        # the comparison with the transistors
        "zt35_db": zt35,
        "zt35_transistors_db": zt35_transistors,
        "zt35_error_db": zt35 - zt35_transistors,
        "f3db_mhz": equations.bandwidth_hz(result) / 1e6,
        **spectrum,
        "thd_transistors_dbc": thd_transistors.thd_dbc,
        "thd_error_db": spectrum["thd_dbc"] - thd_transistors.thd_dbc,
        "inoise_na": equations.input_noise_na(result),
        "vn_uv": noise_rms * 1e6,
        "dr_db": equations.dynamic_range_db(noise_rms),
        # loop
        "a0": loop.a0,
        "drain_pole_mhz": loop.drain_pole_hz / 1e6,
        "output_pole_mhz": loop.output_pole_hz / 1e6,
        "zero_mhz": loop.zero_hz / 1e6,
        "rf_ohm": loop.rf_ohm,
        "cf_ff": loop.cf_farad * 1e15,
        "gate_pf": loop.gate_farad * 1e12,
        "miller_pf": loop.miller_farad * 1e12,
        "miller_pole_mhz": loop.miller_pole_hz / 1e6,
        "ron_ohm": loop.ron_ohm,
        "element_pf": loop.element_farad * 1e12,
        "input_pf": loop.input_farad * 1e12,
        "t35_db": db(equations.loop_gain(loop, s35)),
        "t70_db": db(equations.loop_gain(loop, 2 * s35)),
        # buffer and output switch
        "buffer_gain": buffer.gain,
        "rout_ohm": buffer.rout_ohm,
        "bus_pf": buffer.output_farad * 1e12,
        # densities at 35 mhz
        "en_nv": math.sqrt(noise.amplifier_v2) * 1e9,
        "irf_pa": math.sqrt(noise.rf_a2) * 1e12,
        "eswitch_nv": math.sqrt(noise.switch_v2) * 1e9,
        "ebuffer_nv": math.sqrt(noise.buffer_v2) * 1e9,
        # harmonic coefficients, open loop
        "core_hd2_dbc": db(distortion.core[2]),
        "core_hd3_dbc": db(distortion.core[3]),
        "buffer_hd2_dbc": db(distortion.buffer[2]),
        "buffer_hd3_dbc": db(distortion.buffer[3]),
        "buffer_hd2_traced_dbc": buffer_traced.own_dbc(2),
        "buffer_hd2_error_db": db(distortion.buffer[2]) - buffer_traced.own_dbc(2),
    }


def save(result, path):
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, complex):
            return [value.real, value.imag]
        return float(value)

    path.write_text(json.dumps({name: plain(part) for name, part in asdict(result).items()}, indent=1))


def load(path):
    data = json.loads(Path(path).read_text())
    distortion = data["distortion"]
    return equations.Model(
        loop=equations.Loop(**data["loop"]),
        buffer=equations.Buffer(**data["buffer"]),
        noise=equations.Noise(**data["noise"]),
        distortion=equations.Distortion(
            amplitude_v=distortion["amplitude_v"],
            core={int(n): complex(*value) for n, value in distortion["core"].items()},
            buffer={int(n): complex(*value) for n, value in distortion["buffer"].items()},
        ),
    )


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def bench(arguments):
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temperature = float(environment("SIGNOFF_TEMP"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    zt35_transistors = simulate(folder, header, netlist, arguments.config)
    result = build_model(folder, netlist, temperature)
    save(result, folder / "model.json")
    return figures(result, zt35_transistors, channel_thd(folder), channel_buffer(folder), seed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spurfree.modelbench")
    parser.add_argument("--config", default="signoff/rx.toml", help="for the kit's ngspice set-up")
    arguments = parser.parse_args(argv)
    try:
        values = bench(arguments)
        for name, value in values.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} came out as {value}")
    except (BenchError, RawFileError, trace.TraceError, ValueError, OSError) as error:
        print(f"spurfree.modelbench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
