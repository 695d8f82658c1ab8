"""The `model` and `loop` benches: one script (the architecture, "Benches and cost").

    python3 benches/loop.py model   fit the loop model at this corner from its own ngspice runs,
                                    run the model, print every model.* figure
    python3 benches/loop.py loop    fit what the band choice and the step comparison need, then the
                                    corner's whole transistor deck and the comparison, and the
                                    logic's power estimate from its routed design
                                    (benches/logic_power.py) beside the deck at tt:
                                    loop.power_mw = the transistors' + the logic's

Both read $SIGNOFF_HEADER and $SIGNOFF_NETLIST (benches/spice.py) and share no results.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

FREF = 150e6   # the loop bench's reference (the architecture, Figures: loop.locked)


def model_cmd(params_path, *args):
    """The model's figures of one command as a dict; any non-zero exit is an error here: the
    loop bench's cases must all run."""
    import modelbench  # noqa: E402
    return {k: float(v) for k, v in modelbench.model(params_path, *args)}


# The corners where the logic's power estimate runs (the routed design's flow beside the
# transistor deck): where the row power is judged.
POWER_CORNERS = ("tt",)


def logic_result(fut):
    """The logic's power estimate from its thread: prints logic_mw, its annotation share and its
    time, and the line that says what it is; returns (logic_mw, None), or (None, the reason)."""
    import logic_power  # noqa: E402
    try:
        fig = fut.result()
    except logic_power.EstimateError as e:
        spice.log(f"the logic's power estimate failed: {e}")
        return None, str(e)
    spice.log(logic_power.comment(fig, spice.CORNER))
    spice.emit("logic_mw", fig["logic_mw"])
    spice.emit("logic_nets_annotated_pct", fig["logic_nets_annotated_pct"])
    spice.emit("logic_seconds", fig["logic_seconds"], "{:.1f}")
    spice.emit("logic_flow_seconds", fig["logic_flow_seconds"], "{:.1f}")
    spice.log("logic power, OpenSTA report_activity_annotation (pins): " +
              ", ".join(f"{k} {v}" for k, v in fig["logic_sta_annotation"].items()))
    return fig["logic_mw"], None


def loop_main():
    """Loop mode: fit what the band choice and the step comparison need, let the model's band
    search (the Verilated logic) pick the band, run the corner's whole transistor deck in it
    (cold lock and the 100 ps step, benches/looptran.py), run the model's step case at the same
    band and corner, and print loop.step_error_pct. Beside the transistor deck, the logic's power
    estimate runs in the run folder's logic_power/ (benches/logic_power.py: the logic's own
    OpenROAD flow, 2 threads, then OpenSTA on the routed design), at tt only (POWER_CORNERS), at
    the loop's own priority: the bench waits for it, and at nice 19 beside the other benches it
    took 50 minutes (CI start of b41eb41, 23 Dec) against the transistor deck's 36; loop.power_mw
    is the transistors' power in lock plus it, printed where the estimate ran."""
    import concurrent.futures
    import time
    import modelbench  # noqa: E402
    import looptran  # noqa: E402
    import logic_power  # noqa: E402

    spice.NICE = False   # the whole run's critical path keeps its priority (benches/spice.py)
    t0 = time.time()
    params, write = modelbench.fit_band_choice()
    os.makedirs(spice.RUNDIR, exist_ok=True)
    ppath = os.path.join(spice.RUNDIR, "loop_params.txt")
    write(ppath)
    modelbench.build_model()
    band = int(round(model_cmd(ppath, "band", f"{FREF:.6e}")["band"]))
    spice.emit("band_model", band, "{:d}")
    modelbench.fit_step_band(params, band)
    write(ppath)
    spice.emit("fit_minutes", (time.time() - t0) / 60, "{:.2f}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as ex:
        # the routed design's flow costs 2 threads for about 6 minutes: it runs where the row
        # power is judged (tt) and nowhere else
        flogic = None
        if spice.CORNER in POWER_CORNERS:
            flogic = ex.submit(logic_power.estimate, os.path.join(spice.RUNDIR, "logic_power"),
                               spice.CORNER, False)
        else:
            spice.log(f"the logic's power is estimated only at {', '.join(POWER_CORNERS)} (the "
                      f"row power's corner; its routed design costs a flow run): at "
                      f"{spice.CORNER} no logic_mw and no power_mw, the transistors' power alone "
                      f"as power_transistors_mw")
        err = None
        try:
            st = looptran.main(band=band)
        except spice.SimError as e:
            err = e
        logic_mw, logic_err = logic_result(flogic) if flogic else (None, None)
    ptr = looptran.POWER.get("transistors_mw")
    if logic_mw is not None and ptr is not None:
        spice.emit("power_mw", ptr + logic_mw)
    if err is not None:
        if logic_err is not None:
            raise spice.SimError(f"{err}; and the logic's power estimate failed: {logic_err}")
        raise err

    t1 = time.time()
    mcsv = os.path.join(spice.RUNDIR, "model_step.csv")
    model_cmd(ppath, "step", f"{1.0 / st['period']:.9e}", band, f"{looptran.TREL:.9e}",
              f"{st['tstep']:.9e}", f"{st['tend']:.9e}", mcsv, f"{st['tref1']:.9e}")
    model_s = time.time() - t1
    tcsv = os.path.join(spice.RUNDIR, "loop_step.csv")
    spice.emit("step_error_pct", looptran.step_error_pct(tcsv, mcsv, st["tstep"]))
    spice.emit("model_step_seconds", model_s, "{:.2f}")
    if logic_err is not None:
        raise spice.SimError(f"the logic's power estimate failed: {logic_err} (no power_mw)")


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "model":
        import modelbench  # noqa: E402
        spice.main(modelbench.main)
    elif mode == "loop":
        spice.main(loop_main)
    else:
        print("usage: python3 benches/loop.py model|loop", file=sys.stderr)
        sys.exit(2)
