"""The static phase error's samples at the corners that signoff does not sample (own check).

The row static_phase_error asks mismatch at every corner; signoff runs a row's samples at the
typical corner when the row names no corners, so `make spe-corners` runs the detector-and-pump
bench's 30 samples at the other corners with `signoff sim` and this script reads its values.csv:
every corner named must have all its samples, each within the row's limit (read from the locked
limits file). It prints each corner's worst sample and exits 1 on a miss or a missing value
(signoff/pending, row tool-static-phase-error-corners).

    python3 tools/spe_corners.py VALUES_CSV CORNER[,CORNER...]
"""
import csv
import sys
import tomllib

ROW = "static_phase_error"


def main():
    path, corners = sys.argv[1], sys.argv[2].split(",")
    with open("signoff/powlo.limits.toml", "rb") as f:
        spec = next(s for s in tomllib.load(f)["spec"] if s["name"] == ROW)
    limit, samples = spec["max"], spec["samples"]
    vals = {c: {} for c in corners}
    with open(path) as f:
        for r in csv.DictReader(f):
            if r["row"] != ROW or " sample " not in r["where"]:
                continue
            c, n = r["where"].split(" sample ")
            if c in vals:
                vals[c][int(n)] = float(r["value"])
    ok = True
    for c in corners:
        v = vals[c]
        missing = [n for n in range(1, samples + 1) if n not in v]
        if missing:
            print(f"spe-corners: {c}: no value for samples {missing}")
            ok = False
            continue
        worst = max(v, key=v.get)
        over = sorted(n for n in v if v[n] > limit)
        print(f"spe-corners: {c}: worst of {samples} samples {v[worst]:.2f} ps (sample {worst}), "
              f"limit {limit} ps" + (f"; over it: samples {over}" if over else ""))
        ok = ok and not over
    print("spe-corners: " + ("met at " + ", ".join(corners) if ok else "NOT MET"))
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
