import numpy as np
import pytest

import agreement_bench
import model_bench
import model_parameters
from model_parameters import ModelError, spice_number


@pytest.mark.parametrize("text, value", [("3f", 3e-15), ("1.2", 1.2), ("25", 25.0), ("2n", 2e-9), ("1meg", 1e6),
                                         ("0.5p", 0.5e-12), ("-4.7e-3", -4.7e-3), ("10kohm", 1e4)])
def test_spice_number_known_values(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f3", "1.2.3", "abc", "{vdd}"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(ModelError):
        spice_number(text)


def test_element_value_needs_exactly_one(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("Cw_a a avss 3f $ wire\nCw_b b avss 2f\nCw_b c avss 2f\n")
    assert model_parameters.element_value(netlist, "Cw_a") == pytest.approx(3e-15)
    with pytest.raises(ModelError):
        model_parameters.element_value(netlist, "Cw_b")
    with pytest.raises(ModelError):
        model_parameters.element_value(netlist, "Cw_c")


def logs(ctop_n=1000.0, ctop_p=1100.0, standin=20.0, switch=10.0):
    weights = "\n".join(f"weight{bit}_mv = {0.5 * 2 ** bit}" for bit in range(10))
    weights_p = "\n".join(f"weight_p{bit}_mv = {0.6 * 2 ** bit}" for bit in range(10))
    ron = "\n".join(f"ron_{label}_ohm = {100 + 10 * index}" for index, (label, _) in enumerate(model_parameters.RON_POINTS))
    hold = "\n".join(f"pedestal_vin{label}_mv = {index - 1}\nleak_vin{label}_na = {-0.5 * (index + 1)}"
                     for index, (label, _) in enumerate(model_parameters.HOLD_POINTS))
    charge = "input_v_1 = 1.2\ncharge_p_fc_1 = -7\ncharge_n_fc_1 = 1.5"
    return {
        "dac_weights": f"ctop_n_ff = {ctop_n}\nctop_p_ff = {ctop_p}\nstandin_ff = {standin}\n{weights}\n{weights_p}\n",
        "bootstrap": f"ctop_hold_ff = {switch}\n{ron}\n{hold}\n",
        "comparator_offset": "offset_mv = -1.5\n",
        "preamp_noise": "input_noise_mv = 0.3\n",
        "preamp_charge": charge + "\n",
    }


def test_parameters_rescale_the_weights_to_the_converter_load():
    values, context = model_parameters.from_logs(logs(), 27.0)
    wire = model_parameters.element_value(model_parameters.ROOT / "spice" / "yelcap_sar.spice", "Cw_top_m_n") * 1e15
    total_n = 1000.0 - 20.0 + 10.0 + wire
    assert values["ctop_n_f"] == pytest.approx(total_n * 1e-15)
    assert values["ctop_p_f"] == pytest.approx((1100.0 - 20.0 + 10.0 + wire) * 1e-15)
    assert values["weight_n_9_v"] == pytest.approx(0.5 * 512e-3 * 1000.0 / total_n)
    assert values["weight_p_0_v"] > values["weight_n_0_v"]
    assert context["weights_scale_n"] > 1 if wire + 10 < 20 else context["weights_scale_n"] < 1


def test_parameters_keep_signs_units_and_the_n_table_order():
    values, _ = model_parameters.from_logs(logs(), 125.0)
    assert values["temp_c"] == 125.0
    assert values["offset_v"] == pytest.approx(-1.5e-3)
    assert values["noise_v"] == pytest.approx(0.3e-3)
    assert values["leak_0_a"] == pytest.approx(-0.5e-9)
    assert values["pedestal_2_v"] == pytest.approx(1e-3)
    assert [values[f"charge_vin_{index}_v"] for index in range(2)] == pytest.approx([0.0, 1.2])
    # at +1.2 V the P leg is at 1.2 V and the N leg at 0 V, and each table takes both
    assert values["charge_p_0_c"] == pytest.approx(1.5e-15) and values["charge_n_0_c"] == pytest.approx(1.5e-15)
    assert values["charge_p_1_c"] == pytest.approx(-7e-15) and values["charge_n_1_c"] == pytest.approx(-7e-15)
    assert values["ron_6_ohm"] == pytest.approx(160.0)


@pytest.mark.parametrize("damage", [lambda text: text.replace("standin_ff = 20.0", "standin_ff = nan"),
                                    lambda text: text.replace("ctop_n_ff = 1000.0\n", ""),
                                    lambda text: text + "standin_ff = 21\n"])
def test_parameters_refuse_a_garbled_weights_log(damage):
    broken = logs()
    broken["dac_weights"] = damage(broken["dac_weights"])
    with pytest.raises(ModelError):
        model_parameters.from_logs(broken, 27.0)


def test_parameters_refuse_a_charge_run_at_other_inputs():
    broken = logs()
    broken["preamp_charge"] = broken["preamp_charge"].replace("input_v_1 = 1.2", "input_v_1 = -1.2")
    with pytest.raises(ModelError):
        model_parameters.from_logs(broken, 27.0)


def ideal_codes(inputs, gain=1.0, offset_v=0.0):
    lsb = 2.4 / 1024 / gain
    return np.clip(np.floor((inputs - offset_v) / lsb + 512), 0, 1023).astype(int)


@pytest.mark.parametrize("gain, offset_v", [(1.0, 0.0), (1.0 / 0.941, 0.0), (0.97, 2e-3), (1.03, -2e-3)])
def test_full_scale_of_a_known_converter(gain, offset_v):
    inputs = model_bench.ramp_input(65536)
    centre, peak = model_bench.full_scale(ideal_codes(inputs, gain, offset_v), inputs)
    assert peak == pytest.approx(1.2 / gain, abs=1e-4)
    assert centre == pytest.approx(offset_v, abs=1e-4)


def test_full_scale_refuses_a_ramp_that_misses_an_end():
    inputs = model_bench.ramp_input(4096, -1.0, 1.3)
    with pytest.raises(ModelError):
        model_bench.full_scale(ideal_codes(inputs), inputs)
    falling = model_bench.ramp_input(4096, 1.3, -1.3)
    with pytest.raises(ModelError):
        model_bench.full_scale(ideal_codes(falling), falling)


def test_agreement_differences_in_both_orders():
    transistor = [54, 185, 316, 446, 577, 708, 839, 970]
    assert agreement_bench.differences([55, 185, 316, 446, 577, 708, 839, 968], transistor) == [1, 0, 0, 0, 0, 0, 0, -2]
    assert agreement_bench.differences(transistor, [55, 185, 316, 446, 577, 708, 839, 968]) == [-1, 0, 0, 0, 0, 0, 0, 2]
    with pytest.raises(ModelError):
        agreement_bench.differences(transistor[:7], transistor)


def test_level_inputs_sit_at_code_centres():
    inputs = agreement_bench.level_inputs()
    assert inputs[0] == pytest.approx((64 - 511.5) * 2.4 / 1024)
    assert ideal_codes(np.array(inputs)).tolist() == agreement_bench.LEVEL_CODES
