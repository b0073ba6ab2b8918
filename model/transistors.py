from spice import ROOT, SimulationError, require, run_deck

WINDOW = (20.5e-6, 21.5e-6)


def tran_circuit(deck_path=ROOT / "benches/tran.sp"):
    """The circuit part of the transient bench, with the project's includes made absolute."""
    lines = deck_path.read_text().splitlines()
    circuit = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            break
        if line.strip().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            if target.endswith("saves.inc"):
                continue
            line = f".include {ROOT / target}"
        circuit.append(line)
    else:
        raise SimulationError(f"{deck_path} has no .control section")
    if not any(line.lower().startswith("xdut ") for line in circuit):
        raise SimulationError(f"{deck_path} instantiates no xdut")
    return "\n".join(circuit)


def run_tran(setup):
    start, stop = WINDOW
    body = tran_circuit() + f"""
.save v(xdut.xloop.vpump)

.control
set num_threads=1
tran 1n {stop}
rusage time
wrdata tran_trace.dat v(vout) v(xdut.xloop.vpump)
meas tran vout_v avg v(vout) from={start} to={stop}
meas tran vpump_v avg v(xdut.xloop.vpump) from={start} to={stop}
echo "vout_v = $&vout_v"
echo "vpump_v = $&vpump_v"
.endc
"""
    values = run_deck(setup, "tran", "negpump transistors: transient of the tran bench up to the end of its window",
                      body, minutes=20)
    vout, vpump = require(values, ["vout_v", "vpump_v"], "the transistor transient")
    return {"vout_v": vout, "vpump_v": vpump}
