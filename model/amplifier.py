import numpy as np

from model.network import (GROUND, Circuit, capacitor_impedance, coil_impedance, inductor_impedance,
                           resistor_impedance)
from model.values import require

# The stages as blocks of the core, each with the nodes where the network
# outside the core meets it
DRIVER_NODES = ["drv_in", "drv_out", "ve1", "vb1", "vs1", "vcc1"]
OUTPUT_NODES = ["st2_in", "out2", "trap2", "htap", "otap", "rfout", "ve2", "vb2", "vs2", "vcc2"]
STAGES = {"stage_driver": DRIVER_NODES, "stage_output": OUTPUT_NODES}

NETWORK_VALUES = [
    "coil_q", "coil_f0", "l_in", "l_e1", "loop_e1", "loop_b1", "loop_s1", "l_d", "r_line", "l_line",
    "l_e2", "loop_e2", "loop_b2", "loop_s2", "l_c", "l_t", "l_h", "l_s",
    "c_drv_in", "c_drv_out", "c_st2_in", "c_out2", "c_otap", "c_rfout",
    "r_ve1", "r_drv_out", "r_ve2", "r_out2", "r_vb1", "r_vb2",
]

# The benches feed each supply through 0.5 nH and 0.2 ohm
FEED_INDUCTANCE = 0.5e-9
FEED_RESISTANCE = 0.2


def network_elements(freq, values):
    """The lines, loops and wires outside the core, and the bench's supply feeds,
    as (node, node, impedance), from the design's parameter list."""
    v = require(values, NETWORK_VALUES)

    def coil(inductance):
        return coil_impedance(freq, inductance, v["coil_q"], v["coil_f0"])

    def feed():
        return resistor_impedance(freq, FEED_RESISTANCE) + inductor_impedance(freq, FEED_INDUCTANCE)

    return [
        # input match
        ("rfin", "drv_in", coil(v["l_in"])),

        # driver coils and loops
        ("ve1", "ve1_r", resistor_impedance(freq, v["r_ve1"])),
        ("ve1_r", "ve1_loop", coil(v["l_e1"])),
        ("ve1_loop", GROUND, inductor_impedance(freq, v["loop_e1"])),
        ("vb1", "vb1_r", resistor_impedance(freq, v["r_vb1"])),
        ("vb1_r", GROUND, inductor_impedance(freq, v["loop_b1"])),
        ("vs1", GROUND, inductor_impedance(freq, v["loop_s1"])),
        ("drv_out", "drv_out_r", resistor_impedance(freq, v["r_drv_out"])),
        ("drv_out_r", "vcc1", coil(v["l_d"])),

        # inter-stage line
        ("drv_out", "is_mid", resistor_impedance(freq, v["r_line"])),
        ("is_mid", "st2_in", inductor_impedance(freq, v["l_line"])),

        # output coils and loops
        ("ve2", "ve2_r", resistor_impedance(freq, v["r_ve2"])),
        ("ve2_r", "ve2_loop", coil(v["l_e2"])),
        ("ve2_loop", GROUND, inductor_impedance(freq, v["loop_e2"])),
        ("vb2", "vb2_r", resistor_impedance(freq, v["r_vb2"])),
        ("vb2_r", GROUND, inductor_impedance(freq, v["loop_b2"])),
        ("vs2", GROUND, inductor_impedance(freq, v["loop_s2"])),
        ("out2", "out2_r", resistor_impedance(freq, v["r_out2"])),
        ("out2_r", "vcc2", coil(v["l_c"])),
        ("out2", "trap2", coil(v["l_t"])),
        ("out2", "htap", coil(v["l_h"])),
        ("otap", "rfout", coil(v["l_s"])),

        # wire loads at the coil taps
        ("drv_in", GROUND, capacitor_impedance(freq, v["c_drv_in"])),
        ("drv_out", GROUND, capacitor_impedance(freq, v["c_drv_out"])),
        ("st2_in", GROUND, capacitor_impedance(freq, v["c_st2_in"])),
        ("out2", GROUND, capacitor_impedance(freq, v["c_out2"])),
        ("otap", GROUND, capacitor_impedance(freq, v["c_otap"])),
        ("rfout", GROUND, capacitor_impedance(freq, v["c_rfout"])),

        # supply feeds
        ("vcc1", GROUND, feed()),
        ("vcc2", GROUND, feed()),
    ]


def amplifier_s(freq, stages, values, z0=50.0):
    """S of the whole amplifier from rfin to rfout: each stage's admittance
    matrix (a callable of frequency, or sampled) at its nodes, joined by the
    network of the parameter list."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    circuit = Circuit(freq)
    for a, b, z in network_elements(freq, values):
        circuit.impedance(a, b, z)
    for name, nodes in STAGES.items():
        y = stages[name](freq) if callable(stages[name]) else stages[name]
        circuit.block(nodes, y)
    return circuit.s_parameters(["rfin", "rfout"], z0)
