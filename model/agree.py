#!/usr/bin/env python3
# keeprail model agreement

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import keeprail_model as model  # noqa: E402
import block_runs as runs  # noqa: E402
import measure  # noqa: E402

TOP = ROOT / "ip" / "keeprail.sp"
DUT = ROOT / "bench" / "keeprail_dut.inc"
RAMP = (10e-9, 110e-9)
RESET_AFTER_RAMP = 150e-9
START_AFTER_RESET = 150e-9
RAW = "agree.raw"


def top_level():
    """ip/keeprail.sp without its includes; signoff's netlist holds the leaf blocks."""
    text = TOP.read_text()
    if not re.search(r"^\.subckt keeprail\b", text, re.M):
        raise model.ModelError(f"{TOP} holds no keeprail subcircuit")
    return "".join(line for line in text.splitlines(True) if not line.lower().startswith(".include"))


def circuit_times(setting):
    reset = RAMP[1] + RESET_AFTER_RAMP
    start = reset + START_AFTER_RESET
    wait = runs.guess(setting, model.Point(setting.vdd, setting.temp))
    return {"reset": reset, "start": start, "end": start + 3 * wait + measure.SAMPLE_DELAY + 60e-9}


def circuit_deck(setting):
    """One conversion of the whole circuit, as the func testbench drives it but with start held high."""
    times = circuit_times(setting)
    span = runs.spice_time
    return (
        runs.deck_head("keeprail agreement, whole circuit", setting)
        + runs.eventgen_wrapper()
        + top_level()
        + f".include {DUT}\n"
        + "\n"
        + "* rail ramp from 0 V through the harvester's source impedance\n"
        + f"vrail rail 0 pwl(0 0 {span(RAMP[0])} 0 {span(RAMP[1])} {{vdd}})\n"
        + "rsrc rail vdd 10\n"
        + "cdec vdd 0 100p\n"
        + "vmstart vdd vdd_start 0\n"
        + "vmeg vdd vdd_eg 0\n"
        + "vmline vdd vdd_line 0\n"
        + "vmstop vdd vdd_stop 0\n"
        + "vmcap vdd vdd_cap 0\n"
        + "\n"
        + "* reset through the ramp and 150 ns after it, then start 150 ns later\n"
        + f"vrst rst_src 0 pwl(0 0 {span(times['reset'])} 0 {span(times['reset'] + 2e-10)} {{vdd}})\n"
        + "xbrst rst_n rst_src vdd 0 sg13g2_buf_1\n"
        + f"vstart start_src 0 pwl(0 0 {span(times['start'])} 0 {span(times['start'] + 2e-10)} {{vdd}})\n"
        + "xbstart start start_src vdd 0 sg13g2_buf_1\n"
        + "\n"
        + ".save v(vdd) v(start) v(done) v(rbit) v(rst_n)\n"
        + ".control\n"
        + "set num_threads=1\n"
        + "set filetype=ascii\n"
        + f"tran 1n {span(times['end'])}\n"
        + f"write {RAW}\n"
        + ".endc\n"
        + ".end\n"
    )


def circuit_code(waves, vdd, end):
    """Code of the one conversion, read two node clocks after done rises, with its read-back bit."""
    time_axis = measure.signal(waves, "time")
    level = vdd / 2
    bank = measure.therm_bits(waves)
    released = measure.reset_release(time_axis, measure.signal(waves, "v(rst_n)"), level)
    found = measure.conversions(time_axis, measure.signal(waves, "v(start)"), measure.signal(waves, "v(done)"),
                                level, after=released)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} conversions started, 1 expected")
    when = measure.sample_time(found[0])
    if not when < float(time_axis[-1]) or float(time_axis[-1]) < end * 0.999:
        raise measure.MeasureError(f"the run ended at {time_axis[-1] * 1e9:.4g} ns, before the code was "
                                   f"taken at {when * 1e9:.4g} ns")
    bits = measure.sample_bits(time_axis, bank, when, level)
    if measure.bubbles(bits) > 1:
        raise measure.MeasureError(f"{measure.bubbles(bits)} bubbles in the thermometer code")
    read_back = measure.value_at(time_axis, measure.signal(waves, "v(rbit)"), when) > level
    if not read_back:
        raise measure.MeasureError("the first conversion after reset read back 0, expected 1")
    return measure.code_of(bits), found[0]["done_rise"] - found[0]["start"]


def main():
    try:
        setting = runs.setting_from_env()
        print(f"agree: {setting.corner} ({setting.process}), {setting.vdd:.2f} V, {setting.temp:g} C", flush=True)

        # run the model at the same corner and rail
        eg, line, _ = runs.simulate(setting, [model.Point(setting.vdd, setting.temp)], noise=False)
        at_rail = model.transfer(eg, line, (setting.vdd,), setting.temp)
        code_model = at_rail.code[setting.vdd, model.TRIM_STATE]

        # run the whole circuit
        print("whole circuit: one conversion after reset", flush=True)
        times = circuit_times(setting)
        text, status, seconds = runs.run_ngspice(setting.folder, "agree", circuit_deck(setting))
        errors = model.sweeps.parse_log(text)[2]
        if status != 0 or errors:
            raise model.ModelError(f"{setting.folder / 'agree.log'}: ngspice exit status {status}"
                                   + (f", {'; '.join(errors[:3])}" if errors else ""))
        waves = measure.read_raw(setting.folder / RAW)
        code_circuit, t_conv = circuit_code(waves, setting.vdd, times["end"])
        print(f"whole circuit in {seconds:.0f} s: code {code_circuit}, start to done {t_conv * 1e9:.4g} ns")
        print(f"model: code {code_model}, position {at_rail.x[setting.vdd, model.TRIM_STATE]:.2f}, "
              f"t_eg {eg[setting.vdd, setting.temp]['t_eg'][model.TRIM_STATE] * 1e9:.4g} ns")
    except (model.ModelError, model.sweeps.RunError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("# both codes are of the first conversion after reset, which reads 1; the circuit's core is extracted")
    print(f"code_circuit = {code_circuit}")
    print(f"code_model = {code_model}")
    print(f"code_diff = {abs(code_circuit - code_model)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
