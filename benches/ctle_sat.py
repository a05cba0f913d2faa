"""The CTLE's saturation readers, below the CTLE's block check (benches/blocks/ctle.py) and bench
lane (benches/lane_deck.py), which both read them: the devices of a ctle subcircuit (ctle_devices;
is_switch: those left out of the check), a node's name in a deck (bench_net), the nodes a transient
must save (sat_probes) and the least vds over a transient against the DC sweep's largest vdssat
(tran_sat_results). The DC sweep itself (its deck and figures: ctle.dc_saturation) is the block
check's measurement, which bench lane runs on its own netlist."""

import numpy as np

from benches.spice_run import BenchError


def ctle_devices(text, cell="ctle"):
    """(ports, devices) of `.subckt ctle` (or of `.subckt CELL`, a mismatched die's copy) in a
    netlist text: devices as (name, d, g, s, b, model) for every transistor line (instance names
    start with N). ValueError when there is no such subcircuit or no transistor in it."""
    ports, devices, inside = None, [], False
    for raw in text.split("\n"):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [w.lower() for w in words[2:]], True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("n"):
            if len(words) < 6:
                raise ValueError(f"ctle: transistor line with fewer than 4 terminals and a model: {raw.strip()}")
            devices.append((head, *[w.lower() for w in words[1:6]]))
    if ports is None:
        raise ValueError(f"the netlist holds no .subckt {cell}")
    if not devices:
        raise ValueError(f"the {cell} subcircuit holds no transistor")
    return ports, devices


def is_switch(device):
    """A device left out of the saturation check: one gated by the cal control (cal or its inverse
    calb) is a switch or the control's inverter, by design in triode or off; one with its drain on
    its source is a MOS capacitor (the boost varactors), which carries no DC current."""
    return device[2] in ("cal", "calb") or device[1] == device[3]


def bench_net(node, ports, port_nets, prefix="xctle"):
    """The bench's name for a node of the ctle instance: a port maps to the instance's net, any other
    node to PREFIX.node."""
    if node in ports:
        return port_nets[ports.index(node)]
    return f"{prefix}.{node}"


# Xctle's nets in the lane's deck, in the ctle's port order
LANE_NETS = ["padp", "padn", "sp", "sn", "cal", "bst0", "bst1", "nbias", "vdd", "0"]   # Xctle's nets in the lane's deck


TRAN_SAT_FROM_S = 12e-9     # the deck once started with uic (as the lane's training): the common-mode loop
                            # has settled by then (the first cut's cmg within 4 mV of its end value
                            # by 12 ns at tt, build/dev/h3/before_tt; repair 3's CM within 2 mV by 3.5 ns)


def tran_sat_results(data, ports, devices, vdssat_max, vdd_v, nets=LANE_NETS, prefix="xctle",
                     t_from_s=TRAN_SAT_FROM_S):
    """Least |vds| of every checked device over the eye run (after t_from_s) against the largest
    vdssat it had in the DC sweep (up to +-300 mV at the pads). nets, prefix: the deck's names of
    the ctle instance's port nets (in the ctle's port order) and of its inside (bench_net); the
    front-end deck's by default, bench lane's in lane_ctle_sat. A net named vdd that the run did not
    save is the supply's dc value vdd_v."""
    late = data["time"] > t_from_s
    if not late.any():
        raise BenchError(f"the run holds no point after {t_from_s:.4g} s for the transient saturation margins")

    def volts(node):
        net = bench_net(node, ports, nets, prefix)
        if net == "0":
            return np.zeros(late.sum())
        if net == "vdd" and "v(vdd)" not in data:
            return None
        if f"v({net})" not in data:
            raise BenchError(f"the run saved no v({net}) for the transient saturation margins")
        return data[f"v({net})"][late]

    out, worst = {}, None
    for dev in devices:
        if is_switch(dev):
            continue
        vd, vs = volts(dev[1]), volts(dev[3])
        sign = 1.0 if dev[5].startswith("nmos") else -1.0
        vd = vdd_v if vd is None else vd
        vs = vdd_v if vs is None else vs
        vds_min = float(np.min(sign * (vd - vs)))
        margin = (vds_min - vdssat_max[dev[0]]) * 1e3
        out[f"tran_sat_margin_{dev[0]}_mv"] = margin
        if worst is None or margin < worst[1]:
            worst = (dev[0], margin)
    out["tran_sat_margin_min_mv"] = worst[1]
    return out, worst[0]


def sat_probes(ports, devices, nets=LANE_NETS, prefix="xctle"):
    """The node voltages that tran_sat_results reads (drain and source of every checked device) under
    the deck's names (nets, prefix: as tran_sat_results), ground and the supply vdd left out."""
    nodes = set()
    for dev in devices:
        if not is_switch(dev):
            for node in (dev[1], dev[3]):
                net = bench_net(node, ports, nets, prefix)
                if net not in ("0", "vdd"):
                    nodes.add(f"v({net})")
    return sorted(nodes)
