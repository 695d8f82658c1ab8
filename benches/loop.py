"""The `model` and `loop` benches: one script (the architecture, "Benches and cost").

    python3 benches/loop.py model   fit the loop model at this corner from its own ngspice runs,
                                    run the model, print every model.* figure
    python3 benches/loop.py loop    fit what the band choice and the step comparison need, then the
                                    corner's whole transistor deck and the comparison

Both read $SIGNOFF_HEADER and $SIGNOFF_NETLIST (benches/spice.py) and share no results.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "model":
        import modelbench  # noqa: E402
        spice.main(modelbench.main)
    elif mode == "loop":
        import looptran  # noqa: E402
        spice.main(looptran.main)
    else:
        print("usage: python3 benches/loop.py model|loop", file=sys.stderr)
        sys.exit(2)
