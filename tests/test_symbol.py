import os
import re
import shutil
import subprocess

from conftest import ROOT
from spurfree.extract import subcircuit_ports

SYMBOL = ROOT / "circuits" / "rx_channel.sym"
NETLIST = ROOT / "circuits" / "rx_channel.spice"
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}")


def symbol_pins(text):
    pins = {}
    for line in text.splitlines():
        match = PIN.match(line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.group(1, 2, 3, 4))
            name = re.search(r"\bname=(\S+)", match.group(5)).group(1)
            pins[name] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return pins


def instance_nets(library, folder):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"

    # one iopin on each pin, named after the pin
    pins = symbol_pins((library / "rx_channel.sym").read_text())
    assert sorted(pins) == sorted(subcircuit_ports(NETLIST.read_text(), "rx_channel"))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "C {rx_channel.sym} 0 0 0 0 {name=x1}"]
    for index, (name, (x, y)) in enumerate(pins.items()):
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab=n_{name}}}")
    (folder / "top.sch").write_text("\n".join(lines) + "\n")

    # the rc file alone sets the search path, and HOME is a fresh folder, so a
    # user's own xschemrc is never read
    rcfile = folder / "xschemrc"
    rcfile.write_text(f'set XSCHEM_LIBRARY_PATH "{library}:$XSCHEM_SHAREDIR/xschem_library/devices"\n')
    home = folder / "home"
    home.mkdir()
    output = folder / "netlist"
    output.mkdir()

    # -r keeps stdout and stderr open when they are pipes
    run = subprocess.run(
        [xschem, "-q", "-x", "-r", "-n", "-s", "--rcfile", str(rcfile), "-o", str(output),
         "--netlist_filename", "top.spice", str(folder / "top.sch")],
        cwd=folder,
        env={**os.environ, "HOME": str(home)},
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert run.returncode == 0, f"xschem exited with {run.returncode}\n{run.stdout}\n{run.stderr}"
    netlist = output / "top.spice"
    assert netlist.is_file(), f"xschem wrote no netlist\n{run.stdout}\n{run.stderr}"

    instances = [line.split() for line in netlist.read_text().splitlines() if line.lower().startswith("x1 ")]
    assert len(instances) == 1, f"expected one line for x1 in {netlist}"
    fields = instances[0]
    assert fields[-1] == "rx_channel"
    return fields[1:-1]


def test_instance_follows_subckt_port_order(tmp_path):
    ports = subcircuit_ports(NETLIST.read_text(), "rx_channel")
    nets = instance_nets(SYMBOL.parent, tmp_path)
    assert nets == [f"n_{port}" for port in ports]


def test_swapped_pins_are_caught(tmp_path):
    library = tmp_path / "swapped"
    library.mkdir()
    swap = {"name=ele0 ": "name=ele1 ", "name=ele1 ": "name=ele0 "}
    text = re.sub("|".join(swap), lambda match: swap[match.group(0)], SYMBOL.read_text())
    (library / "rx_channel.sym").write_text(text)

    ports = subcircuit_ports(NETLIST.read_text(), "rx_channel")
    nets = instance_nets(library, tmp_path)
    expected = [f"n_{port}" for port in ports]
    assert [index for index, net in enumerate(nets) if net != expected[index]] == [
        ports.index("ele0"), ports.index("ele1")]
