import shutil

import numpy as np
import pytest

from safegain import model, modeldecks, modelbench
from safegain.noise import BOLTZMANN, ZERO_CELSIUS


def test_noise_correlation_of_a_nonreciprocal_twoport(tmp_path, cases):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    setting = modeldecks.Setting(tmp_path, header, cases / "noisy_twoport.spice", 1.8, 27.0, "tt")
    cell = modeldecks.Cell("tp", "x1 p1 p2 noisy_twoport", (("p1", 0.0), ("p2", 0.0)))
    deck = modeldecks.port_deck("two-port", setting, cell)
    (tmp_path / ".spiceinit").write_text(modeldecks.SPICEINIT)
    modelbench.run(tmp_path, "tp", deck)
    data = modelbench.read_ports(tmp_path, "tp", 2, with_noise=True)

    # the resistor's noise current at node a reaches the ports through C and through L and g
    def transfer(frequency):
        omega = 2 * np.pi * frequency
        node = 1 / 100 + 1j * omega * 1e-12 + 1 / (1j * omega * 5e-9)
        return node, omega, np.stack([1j * omega * 1e-12 / node, (1 / (1j * omega * 5e-9) - 0.01) / node], axis=1)

    _, _, band = transfer(data.noise_frequency)
    density = 4 * BOLTZMANN * (27 + ZERO_CELSIUS) / 100
    expected = density * band[:, :, None] * band[:, None, :].conj()
    assert np.max(np.abs(data.correlation - expected)) < 1e-5 * np.max(np.abs(expected))
    assert np.max(np.abs(expected[:, 0, 1].imag)) > 0.3 * np.max(np.abs(expected[:, 0, 1]))

    # admittances over the band and the span, the other port shorted
    node, omega, _ = transfer(data.frequency)
    y11 = 1j * omega * 1e-12 * (1 - 1j * omega * 1e-12 / node)
    assert data.admittance[:, 0, 0] == pytest.approx(y11, rel=1e-6)
    assert data.frequency.min() == pytest.approx(modeldecks.SPAN[0])
    assert data.frequency.max() == pytest.approx(modeldecks.SPAN[1])
    assert np.all(np.diff(data.frequency) > 0)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)

    assert modelbench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_failed_ngspice_run_is_reported(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text(modelbench.SPICEINIT)
    deck = "broken deck\nr1 a 0 nonsense_model_value\n.control\nop\n.endc\n.end\n"
    with pytest.raises(modelbench.BenchError, match="failed"):
        modelbench.run(tmp_path, "broken", deck)


def test_cell_ports_follow_the_model_nodes():
    points = {name: 0.5 for name in modeldecks.PROBES}
    renamed = {"vdd_core": "vdd", "dump_core": "dump"}

    def nodes(cell):
        return tuple(renamed.get(port, port.split(".")[-1]) for port, _ in cell.ports)

    for mode in modeldecks.MODES:
        core, buffer = modeldecks.cells(points, mode, 1.8)
        assert nodes(core) == model.CORES[mode].nodes
        assert nodes(buffer) == model.BUFFER.nodes
    match, decap = modeldecks.passive_cells(1.8)
    assert nodes(match) == model.MATCH.nodes
    assert nodes(decap) == model.DECAP.nodes
