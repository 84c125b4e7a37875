# ==============================================================================
# model.py  Verilog-A biquad against the transistors on the BP floor
# ==============================================================================
"""Extract the CCTA model, sweep every code of the model biquad, compare floors."""

import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import fixture  # noqa: E402
from measure.response import bandpass, floor_db  # noqa: E402
from model import extract  # noqa: E402

OSDI = fixture.ROOT / "build" / "model" / "ccta.osdi"
MODEL_PORTS = ("vdd", "vss", "y", "x", "z", "zr", "op1", "op2", "on1", "itail", "vref")
FLOOR_HZ = 100.0
DC_HZ = 1.0
CODES = range(16)


# ---- worst figures -----------------------------------------------------------

def worst_floor(floors):
    """(code, floor) of the highest floor over the codes."""
    if not floors:
        raise fixture.BenchError("no floors to choose from")
    code = max(floors, key=lambda c: (floors[c], -c))
    return code, floors[code]


def floor_error(model, transistor):
    """Magnitude of the worse model error over the frequencies of both dicts."""
    if not model or set(model) != set(transistor):
        raise fixture.BenchError(f"floors at {sorted(model)} Hz against {sorted(transistor)} Hz")
    errors = {}
    for freq in model:
        error = abs(model[freq] - transistor[freq])
        if not math.isfinite(error):
            raise fixture.BenchError(f"floor error at {freq:g} Hz is not finite")
        errors[freq] = error
    return max(errors.values()), errors


# ---- model assembly ----------------------------------------------------------

def model_cards(params):
    lines = []
    for instance, values in params.items():
        lines.append(f".model ccta_{instance[1:].lower()} ccta_va")
        lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def tail_at(figures, code):
    return figures["i_unit"] * (figures["n_zero"] + code)


def model_assembly(corner, params, figures, code):
    """Copy of the assembly with each CCTA instance replaced by its model at one code."""
    params = {instance: {**values, "i_tail": tail_at(figures[instance], code)}
              for instance, values in params.items()}
    text = fixture.PILOT_BPF.text()
    for instance in extract.INSTANCES:
        start, stop, _, _ = fixture.instance_nets(text, instance)
        ports, _ = extract.instance_ports(text, instance)
        line = (f"N{instance[1:]}  " + " ".join(ports[port] for port in MODEL_PORTS)
                + f"  ccta_{instance[1:].lower()}")
        lines = text.splitlines()
        lines[start:stop] = [line]
        text = "\n".join(lines) + "\n"
    path = corner.folder / f"pilot_bpf_model_c{code}.spice"
    path.write_text(model_cards(params) + "\n" + text)
    return path


def model_nodeset(corner, code):
    """Seed of the bias and tune_dac cells, taken from the transistor biquad."""
    # The nets of the models are left unseeded. Seeded at the transistor
    # levels, the op of the model biquad at tt stopped 7 mV off its balance at
    # code 6 and fell back to gmin stepping at code 2.
    kept = {node: value for node, value in extract.seed_values(corner, code).items()
            if node.startswith("xdut.xbias.") or node.startswith("xdut.xdac.")}
    return extract.write_nodeset(corner.folder / f"model_nodeset_c{code}.inc", kept)


# ---- model runs --------------------------------------------------------------

def tail_currents(point, params, corner):
    text = fixture.PILOT_BPF.text()
    currents = {}
    for instance in extract.INSTANCES:
        net = extract.instance_ports(text, instance)[0]["itail"]
        values = params[instance]
        drop = corner.vdd - point[f"v({extract.top(net)})"]
        currents[instance] = (drop - values["v_tail"]) / values["r_tail"]
    return currents


def model_response(corner, path, params, code):
    """BP of the model biquad at one code, and the tail currents of its op.

    The op of the model biquad can stop a few millivolts off its balance at
    Z2, where a DC loop gain near 5e5 meets the simulator's tolerances, so
    every code gets the drift check of the running state.
    """
    tag = f"model_c{code}"
    text = fixture.PILOT_BPF.text()
    tails = sorted({extract.instance_ports(text, i)[0]["itail"] for i in extract.INSTANCES})
    probes = ["v(xdut.xbias.ps)"] + [f"v({extract.top(net)})" for net in tails]
    drift = [f"v({node})" for node in fixture.PILOT_BPF.z_nodes]
    # signoff loads [spice] osdi only into decks of its own, so every deck of
    # this command loads the compiled model itself.
    if not OSDI.exists():
        raise fixture.BenchError(f"{OSDI.relative_to(fixture.ROOT)} is missing; run make model")
    commands = [f"pre_osdi {OSDI}", "op", f"wrdata {tag}_op.txt " + " ".join(probes),
                "tran 2n 1u", f"wrdata {tag}_drift.txt " + " ".join(drift),
                "ac dec 40 1 100meg", f"wrdata {tag}.txt i(vlbp)"]
    deck = f"* pilot_bpf Verilog-A biquad at code {code}\n" + fixture.deck(
        corner, code=code, path=path, nodeset=model_nodeset(corner, code)) + fixture.control(
        *commands)
    fixture.run(corner, tag, deck)

    point = extract.read_point(corner.folder / f"{tag}_op.txt", probes)
    drop = corner.vdd - point["v(xdut.xbias.ps)"]
    if not fixture.BIAS_DROP_RANGE[0] <= drop <= fixture.BIAS_DROP_RANGE[1]:
        raise fixture.BenchError(f"{tag}: bias resistor drop {drop:.3f} V, not the running state")
    trace = fixture.read(corner, f"{tag}_drift.txt", drift)
    worst = max(float(abs(trace[name] - trace[name][0]).max()) for name in drift)
    if worst > fixture.Z_DRIFT_MAX:
        raise fixture.BenchError(f"{tag}: Z node drift {worst * 1e3:.2f} mV")
    data = fixture.read(corner, f"{tag}.txt", ["frequency", "i(vlbp)"])
    return data, tail_currents(point, params, corner), worst


def check_tails(tails, figures, code):
    """The DAC current into each model must be the tail set for this code.

    A quarter unit off means a level shifter in the wrong state.
    """
    for instance, current in tails.items():
        error = (current - tail_at(figures[instance], code)) / figures[instance]["i_unit"]
        if not abs(error) <= 0.25:
            raise fixture.BenchError(f"model_c{code}: DAC tail of {instance} is {error:+.2f} units "
                                 "off the extracted line")


def floors_of(data):
    freq, bp = data["frequency"], data["i(vlbp)"]
    return {FLOOR_HZ: floor_db(freq, bp, FLOOR_HZ), DC_HZ: floor_db(freq, bp, DC_HZ)}


# ---- stop-band prediction ----------------------------------------------------

def predicted(params, figures):
    """Floors of the study's eqs. 10, 11, 14 and 16 from the extracted conductances."""
    from model.stopband import floors

    u1, u2, u3 = (figures[i]["gm"] for i in ("XU1", "XU2", "XU3"))
    g1 = 1.0 / params["XU1"]["r_z"]
    g2 = 1.0 / params["XU2"]["r_z"]
    g3 = 1.0 / params["XU3"]["r_z"] + 1.0 / params["XU3"]["r_on1"]
    return floors(u1, u2, u3, g1, g2, g3)


# ---- bench -------------------------------------------------------------------

def body(corner):
    state = extract.biquad_state(corner)
    params, figures = extract.extract(corner, state)
    floors, responses, drifts = {}, {}, {}
    for code in CODES:
        path = model_assembly(corner, params, figures, code)
        data, tails, drifts[code] = model_response(corner, path, params, code)
        check_tails(tails, figures, code)
        responses[code] = data
        floors[code] = floors_of(data)

    worst_code, worst = worst_floor({code: f[FLOOR_HZ] for code, f in floors.items()})
    transistor = floors_of(state["bp"])
    error, errors = floor_error(floors[fixture.RESET_CODE], transistor)
    prediction = predicted(params, figures)
    model_bp = bandpass(responses[fixture.RESET_CODE]["frequency"], responses[fixture.RESET_CODE]["i(vlbp)"])
    transistor_bp = bandpass(state["bp"]["frequency"], state["bp"]["i(vlbp)"])

    fixture.say("bp_floor_db", worst)
    fixture.say("bp_floor_code", worst_code)
    fixture.say("floor_err_db", error)
    fixture.say("floor_err_100hz_db", errors[FLOOR_HZ])
    fixture.say("floor_err_1hz_db", errors[DC_HZ])
    fixture.say("model_floor_100hz_db", floors[fixture.RESET_CODE][FLOOR_HZ])
    fixture.say("transistor_floor_100hz_db", transistor[FLOOR_HZ])
    fixture.say("model_floor_1hz_db", floors[fixture.RESET_CODE][DC_HZ])
    fixture.say("transistor_floor_1hz_db", transistor[DC_HZ])
    fixture.say("predicted_floor_db", prediction["bp"])
    fixture.say("predicted_hp_floor_db", prediction["hp"])
    fixture.say("predicted_lp_dc_db", prediction["lp_dc"])
    fixture.say("predicted_hp_hf_db", prediction["hp_hf"])
    fixture.say("model_f0_mhz", model_bp["f0_hz"] / 1e6)
    fixture.say("transistor_f0_mhz", transistor_bp["f0_hz"] / 1e6)
    fixture.say("model_q", model_bp["q"])
    fixture.say("transistor_q", transistor_bp["q"])
    fixture.say("model_peak_db", model_bp["peak_db"])
    fixture.say("model_z_drift_mv", 1e3 * max(drifts.values()))
    fixture.say("transistor_peak_db", transistor_bp["peak_db"])
    for code in CODES:
        fixture.say(f"floor_code{code}_db", floors[code][FLOOR_HZ])
    for instance in extract.INSTANCES:
        name = instance[1:].lower()
        values, extra = params[instance], figures[instance]
        fixture.say(f"{name}_rz_gohm", values["r_z"] * 1e-9)
        fixture.say(f"{name}_gm_us", extra["gm"] * 1e6)
        fixture.say(f"{name}_gm_rz", extra["gm_rz"])
        fixture.say(f"{name}_gm_rz_min", extra["gm_rz_min"])
        fixture.say(f"{name}_gm_exp", values["gm_exp"])
        fixture.say(f"{name}_rx_ohm", values["r_x"])
        fixture.say(f"{name}_rx_dc_ohm", extra["rx_dc"])
        fixture.say(f"{name}_ry_gohm", values["r_y"] * 1e-9)
        fixture.say(f"{name}_rop1_mohm", values["r_op1"] * 1e-6)
        fixture.say(f"{name}_rop2_mohm", values["r_op2"] * 1e-6)
        fixture.say(f"{name}_ron1_mohm", values["r_on1"] * 1e-6)
        fixture.say(f"{name}_cz_pf", values["c_z"] * 1e12)
        fixture.say(f"{name}_cx_ff", values["c_x"] * 1e15)
        fixture.say(f"{name}_copy_gain", values["s_z"] * values["k_z"])
        fixture.say(f"{name}_copy_lag_mrad", extra["copy_lag_mrad"])
        fixture.say(f"{name}_pair_lag_mrad", extra["pair_lag_mrad"])
        fixture.say(f"{name}_tau_z_ns", values["tau_z"] * 1e9)
        fixture.say(f"{name}_tau_p_ns", values["tau_p"] * 1e9)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    fixture.say("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    fixture.main(body)
