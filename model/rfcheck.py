import numpy as np
import skrf
from skrf.circuit import Circuit

from measure.wrdata import MeasureError
from model.amplifier import STAGES, network_elements
from model.network import GROUND
from model.smallsignal import CARRIER_HZ


def write_stages(folder, frequency, blocks, z0):
    """Each stage's S-parameters as a Touchstone file, read back by scikit-rf."""
    networks = {}
    for name, s in blocks.items():
        network = skrf.Network(frequency=frequency, s=s, z0=z0, name=name)
        network.write_touchstone(filename=name, dir=str(folder))
        path = folder / f"{name}.s{s.shape[1]}p"
        if not path.is_file():
            raise MeasureError(f"scikit-rf wrote no {path}")
        networks[name] = skrf.Network(str(path))
    return networks


def cascade(frequency, stages, values, z0):
    """The whole amplifier joined by scikit-rf's Circuit from the Touchstone stages
    and the network of the parameter list, independent of the model's own nodal solver."""
    freq = frequency.f
    nodes = {}

    def attach(node, network, port):
        nodes.setdefault(node, []).append((network, port))

    for k, (a, b, z) in enumerate(network_elements(freq, values)):
        element = Circuit.SeriesImpedance(frequency, z, name=f"element{k}", z0=z0)
        attach(a, element, 0)
        attach(b, element, 1)
    for name, network in stages.items():
        for port, node in enumerate(STAGES[name]):
            attach(node, network, port)

    attach(GROUND, Circuit.Ground(frequency, name="ground", z0=z0), 0)
    attach("rfin", Circuit.Port(frequency, name="rfin", z0=z0), 0)
    attach("rfout", Circuit.Port(frequency, name="rfout", z0=z0), 0)
    return Circuit(list(nodes.values())).network


def check(folder, freq, blocks, whole, model, values, z0):
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    stages = write_stages(folder, frequency, blocks, z0)
    joined = cascade(frequency, stages, values, z0)

    carrier = int(np.argmin(np.abs(freq - CARRIER_HZ)))
    transistor = skrf.Network(frequency=frequency, s=whole, z0=z0, name="whole")
    fitted = skrf.Network(frequency=frequency, s=model, z0=z0, name="model")
    delta = np.abs(fitted.s[:, 0, 0] * fitted.s[:, 1, 1] - fitted.s[:, 0, 1] * fitted.s[:, 1, 0])
    return {
        "cascade_error_db": float(abs(joined.s_db[carrier, 1, 0] - transistor.s_db[carrier, 1, 0])),
        "model_k_min": float(np.min(fitted.stability)),
        "model_delta_max": float(np.max(delta)),
    }
