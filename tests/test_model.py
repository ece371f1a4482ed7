from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import skrf

from safegain import model
from safegain.noise import BOLTZMANN

FREQUENCY = np.array([1e6, 2.44e9])


def media():
    return skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), z0=50)


def matched_load_response(network, kelvin):
    source = model.norton_source(network, kelvin)
    circuit = model.Circuit(FREQUENCY, ["out"])
    circuit.branch("out", "vss", source.admittance)
    circuit.noise_source("network", "out", "vss", source.network_noise)
    circuit.branch("out", "vss", 1 / 50)
    output, shares, _ = circuit.solve("out", source.drive, source.source_noise, "out")
    return output / 0.5, 1 + sum(shares.values())


def test_attenuator_at_290_kelvin_has_its_loss_as_noise_figure():
    gain, factor = matched_load_response(media().attenuator(-6, d=0), 290.0)

    assert 20 * np.log10(np.abs(gain)) == pytest.approx([-6, -6], abs=1e-9)
    assert 10 * np.log10(factor) == pytest.approx([6, 6], abs=1e-9)


def test_attenuator_noise_follows_its_temperature():
    loss = 10 ** (6 / 10)
    _, factor = matched_load_response(media().attenuator(-6, d=0), 400.0)

    assert factor == pytest.approx(1 + (loss - 1) * 400 / 290, rel=1e-9)


def test_thevenin_of_a_series_resistor():
    transfer, impedance = model.thevenin(media().resistor(25))

    assert transfer == pytest.approx([1, 1])
    assert impedance == pytest.approx([75, 75])


def common_source(gm, gds, cgs, cgd, gamma, kelvin, load):
    """Hybrid-pi stage fed straight from the 50 ohm source."""
    source = model.norton_source(media().thru(), kelvin)
    circuit = model.Circuit(FREQUENCY, ["gate", "out"])
    circuit.branch("gate", "vss", source.admittance)
    circuit.capacitor("gate", "vss", cgs)
    circuit.capacitor("gate", "out", cgd)
    circuit.transconductance("out", "vss", "gate", "vss", gm)
    circuit.conductance("out", "vss", gds)
    circuit.noise_source("channel", "out", "vss", 4 * BOLTZMANN * kelvin * gamma * gm)
    circuit.branch("out", "vss", 1 / load, kelvin, "load")
    output, shares, _ = circuit.solve("gate", source.drive, source.source_noise, "out")
    return output / 0.5, 1 + sum(shares.values())


def test_common_source_stage_at_low_frequency():
    gm, load, gamma = 20e-3, 1000.0, 2 / 3
    gain, factor = common_source(gm, 0.0, 1e-18, 0.0, gamma, 290.0, load)

    # the open gate sees the whole source EMF, twice the available voltage
    assert gain[0] == pytest.approx(-2 * gm * load, rel=1e-6)
    assert factor[0] == pytest.approx(1 + gamma / (gm * 50) + 1 / (gm**2 * 50 * load), rel=1e-6)


def test_common_source_stage_with_miller_feedback():
    gm, gds, cgs, cgd, load = 20e-3, 1e-3, 200e-15, 50e-15, 1000.0
    gain, _ = common_source(gm, gds, cgs, cgd, 2 / 3, 290.0, load)

    omega = 2 * np.pi * FREQUENCY
    out = 1 / load + gds
    # nodal equations of the two-node stage solved by hand
    determinant = (1 / 50 + 1j * omega * (cgs + cgd)) * (out + 1j * omega * cgd) - (-1j * omega * cgd) * (gm - 1j * omega * cgd)
    expected = -(gm - 1j * omega * cgd) * (1 / 50) / determinant
    assert gain == pytest.approx(expected / 0.5, rel=1e-9)


def test_intercept_from_a1_and_a3():
    # A = sqrt(4/3 |a1/a3|) = 0.2 V peak, which is 10 log10(0.04 / 100 / 1e-3) dBm in 50 ohm
    a1, a3 = 0.5, 0.5 * 4 / 3 / 0.04
    assert model.intercept_dbm(a1, -a3) == pytest.approx(10 * np.log10(0.4), abs=1e-12)
    assert model.intercept_dbm(a1, 1j * a3) == pytest.approx(10 * np.log10(0.4), abs=1e-12)


def test_top_level_values_are_read(tmp_path):
    found = model.read_top_level(model.Path(__file__).resolve().parents[1] / "spice" / "safegain.spice")
    assert found["lg"] == pytest.approx(7.2e-9)
    assert found["rgate"] == pytest.approx(0.8)
    assert found["lroute"] == pytest.approx(0.2e-9)
    assert found["lroute_dump"] == pytest.approx(0.2e-9)


def test_every_top_level_value_is_in_the_netlist():
    _, missing = model.top_level_changes(Path(__file__).resolve().parents[1] / "spice" / "safegain.spice")
    assert missing == []


def test_top_level_slip_is_a_figure_not_an_error(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt safegain_amp in rfout\nxld vdd_core drain coil l=5n\nlroute vdd_core vdd 0.2n\n.ends\n")

    changes, missing = model.top_level_changes(netlist)

    assert changes["ld"] == pytest.approx(-1 / 6)
    assert changes["lroute"] == pytest.approx(0.0, abs=1e-12)
    assert "lg" in missing and "ld" not in missing


def test_gate_resistance_of_fingers_contacted_at_both_ends():
    # one finger of 2 x 0.25 um: half of 152 ohm and a twelfth of 8 squares of 48.2 ohm
    assert model.gate_resistance(1, 2.0, 0.25) == pytest.approx(76 + 48.2 * 8 / 12)
    assert model.gate_resistance(134, 2.0, 0.25) == pytest.approx(0.807, abs=1e-3)
    assert model.DESIGN.rgate == pytest.approx(0.8, rel=0.01)


@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("0.2n", 0.2e-9), ("7.2N", 7.2e-9), ("1meg", 1e6), ("0.8", 0.8)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["pf", "1.2.3", "{lg}"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(ValueError):
        model.spice_number(text)


def synthetic(topology, frequency, seed):
    """Port data of a cell built from known element values and noise densities."""
    generator = np.random.default_rng(seed)
    values = {}
    circuit = model.Circuit(frequency, topology.nodes)
    for element in topology.elements:
        size = {"C": 1e-13, "G": 1e-3, "gm": 2e-2, "cm": 5e-14}[element.kind]
        values[element.name] = size * generator.uniform(0.5, 2.0)
        model.place(circuit, element, values[element.name])
    densities = {}
    named = {source.name: source.nodes for source in topology.noise}
    for source in topology.noise:
        densities[source.name] = 1e-22 * generator.uniform(0.5, 2.0)
        circuit.noise_source("all", *source.nodes, densities[source.name])
    for first, second in topology.correlations:
        value = complex(*generator.uniform(-1e-24, 1e-24, 2))
        densities[f"{first}_{second}"] = value
        circuit.correlation("all", named[first], named[second], value)
    correlation = circuit.noise.get("all")
    return values, densities, circuit.matrix, correlation


TOPOLOGIES = [model.CORES["hg"], model.CORES["lg"], model.BUFFER, model.MATCH, model.DECAP]


@pytest.mark.parametrize("topology", TOPOLOGIES, ids=["core_hg", "core_lg", "buffer", "match", "decap"])
def test_fit_recovers_known_elements(topology):
    frequency = np.concatenate([np.geomspace(0.1e9, 10e9, 21), np.linspace(2.3e9, 2.6e9, 13)])
    band = np.linspace(2.3e9, 2.6e9, 13)
    values, densities, admittance, _ = synthetic(topology, frequency, 7)
    _, _, _, correlation = synthetic(topology, band, 7)

    fit = model.fit_cell(topology, frequency, admittance, correlation, band)

    for name, value in values.items():
        assert fit.values[name] == pytest.approx(value, rel=1e-6), name
    for name, value in densities.items():
        assert fit.noise[name] == pytest.approx(value, rel=1e-6, abs=1e-30), name
    assert fit.residual < 1e-9


def test_fit_refuses_data_of_another_shape():
    frequency = np.linspace(2.3e9, 2.6e9, 13)
    _, _, admittance, correlation = synthetic(model.CORES["hg"], frequency, 3)

    with pytest.raises(ValueError, match="nodes"):
        model.fit_cell(model.BUFFER, frequency, admittance, correlation)
    with pytest.raises(ValueError, match="no noise data"):
        model.fit_cell(model.CORES["hg"], frequency, admittance, None)
    with pytest.raises(ValueError, match="noise data of shape"):
        model.fit_cell(model.CORES["hg"], frequency, admittance, correlation[:5])


def test_transcapacitance_takes_the_sign_of_the_charge_model():
    # a device whose drain charge moves with its gate by 30 fF more than the gate charge with its drain
    frequency = np.geomspace(0.1e9, 10e9, 11)
    omega = 2 * np.pi * frequency
    cgs, cgd, cdg = 100e-15, 20e-15, 50e-15
    nodes = ("gate", "drain")
    admittance = np.zeros((len(frequency), 2, 2), dtype=complex)
    admittance[:, 0, 0] = 1j * omega * (cgs + cgd)
    admittance[:, 0, 1] = -1j * omega * cgd
    admittance[:, 1, 0] = 10e-3 - 1j * omega * cdg
    admittance[:, 1, 1] = 1e-3 + 1j * omega * cdg
    topology = model.Topology(
        "device",
        nodes,
        (
            model.Element("cgs", "C", ("gate", "vss"), "gate to source"),
            model.Element("cgd", "C", ("gate", "drain"), "gate to drain"),
            model.Element("cds", "C", ("drain", "vss"), "drain to source"),
            *(element for element in model.transistor("m", "M", "drain", "gate", "vss") if element.name in ("m_gm", "m_gds", "m_cm")),
        ),
    )

    fit = model.fit_cell(topology, frequency, admittance)

    assert fit.values["m_cm"] == pytest.approx(cdg - cgd, rel=1e-9)
    assert fit.values["m_gm"] == pytest.approx(10e-3, rel=1e-9)


def test_passive_cell_makes_thermal_noise_at_its_temperature():
    frequency = np.array([1e9])
    values = {element.name: 1e-15 for element in model.DECAP.elements}
    values.update(cdd=40e-12, cdamp=40e-12, rdd=0.25, cdump=20e-12)
    fit = model.CellFit(model.DECAP, values, {}, 0.0, 0.0)
    circuit = model.Circuit(frequency, model.DECAP.nodes)

    model.place_cell(circuit, fit, {}, kelvin=400.0)

    dmp = circuit.index["dmp"]
    assert circuit.noise["rdd"][0, dmp, dmp] == pytest.approx(4 * BOLTZMANN * 400.0 * 0.25)
    with pytest.raises(ValueError, match="temperature"):
        model.place_cell(model.Circuit(frequency, model.DECAP.nodes), fit, {})


def test_m3_returns_to_its_own_node():
    for topology in model.CORES.values():
        elements = {element.name: element for element in topology.elements}
        assert "dump" in topology.nodes
        assert elements["rdump"].nodes == ("vdd", "dump")
        assert elements["c3d"].nodes == ("g3", "dump")
    steering = {element.name: element for element in model.CORES["lg"].elements}
    assert steering["m3_gm"].nodes == ("dump", "x", "g3", "x")
    assert {source.name: source.nodes for source in model.CORES["lg"].noise}["m3"] == ("dump", "x")
    assert "cdump" in {element.name for element in model.DECAP.elements}


def test_transconductance_draws_current_from_its_drain():
    # a 10 mS source from out to vss driven by a held gate gives -10 mS of forward admittance
    circuit = model.Circuit(FREQUENCY, ["gate", "out"])
    circuit.transconductance("out", "vss", "gate", "vss", 10e-3)
    assert circuit.matrix[:, 1, 0] == pytest.approx([10e-3, 10e-3])
    assert circuit.matrix[:, 0, 1] == pytest.approx([0, 0])


def test_model_coils_keep_the_specified_q():
    omega = 2 * np.pi * model.COIL_Q_FREQUENCY
    impedance = 1 / model.coil(np.array([omega]), 6e-9)
    assert impedance.imag / impedance.real == pytest.approx([10.0])


def synthetic_fits(span, mode="hg"):
    frequency = np.geomspace(*span, 9)
    cells = []
    for topology in (model.MATCH, model.CORES[mode], model.BUFFER, model.DECAP):
        values, densities, _, _ = synthetic(topology, frequency, 5)
        cells.append(model.CellFit(topology, values, densities, 0.0, 0.0))
    return model.Fits(27.0, *cells, span)


def test_model_refuses_frequencies_outside_its_span():
    fits = synthetic_fits((0.1e9, 10e9))

    response = model.respond(fits, model.DESIGN, [0.1e9, 2.44e9, 10e9])
    assert np.all(np.isfinite(response.gain))
    with pytest.raises(ValueError, match="0.1 to 10 GHz"):
        model.respond(fits, model.DESIGN, [2.44e9, 12e9])
    with pytest.raises(ValueError, match="only"):
        model.respond(fits, model.DESIGN, [50e6])


def test_dump_route_joins_the_core_to_lna_decap():
    fits = synthetic_fits((0.1e9, 10e9), "lg")

    near = model.respond(fits, model.DESIGN, [2.44e9])
    far = model.respond(fits, replace(model.DESIGN, lroute_dump=2e-9), [2.44e9])

    assert np.all(np.isfinite(near.gain))
    assert abs(far.gain[0] / near.gain[0] - 1) > 1e-3
