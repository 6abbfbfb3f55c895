# Table lookups against the dense sweep

import sys
from pathlib import Path

from doltile.gmid import read_result
from doltile.sizing import TableError, load_table

HERE = Path(__file__).parent
ROOT = HERE.parent.parent
DEVICES = {"sg13_lv_nmos": "xn", "sg13_lv_pmos": "xp"}
LENGTHS_UM = (0.13, 0.5)
WIDTH_UM = 10.0
NEAR_PEAK = 0.8


def main():
    columns = read_result(HERE / "logs/dense.txt")
    print(f"{'device':<14} {'L um':>5} {'region':<10} {'points':>6} {'worst id %':>10} {'at VGS V':>8} {'worst VGS mV':>12}")
    for device, prefix in DEVICES.items():
        table = load_table(ROOT / f"data/gmid/{device}.csv")
        for index, length in enumerate(LENGTHS_UM):
            sweep = table.sweeps[("tt", 27.0, length)]
            branch = table.branch("tt", 27.0, length)
            start, peak = sweep[branch[0]]["vgs_v"], sweep[branch[0]]["gm_id_per_v"]
            ids = columns[f"@n.{prefix}{index}.n{device}[ids]"]
            gm = columns[f"@n.{prefix}{index}.n{device}[gm]"]

            # Look up every dense point on the branch
            errors = {"near peak": [], "below": []}
            for vgs, drain, transconductance in zip(columns["g"], ids, gm):
                gm_id = transconductance / abs(drain)
                if vgs < start - 1e-9:
                    continue
                try:
                    figures = table.lookup("tt", 27, length, gm_id)
                except TableError:
                    continue
                current = abs(drain) / WIDTH_UM * 1e6
                region = "near peak" if gm_id > NEAR_PEAK * peak else "below"
                errors[region].append((figures["id_ua_per_um"] / current - 1, vgs, figures["vgs_v"] - vgs))

            for region, found in errors.items():
                if not found:
                    continue
                worst = max(found, key=lambda entry: abs(entry[0]))
                worst_vgs = max(abs(entry[2]) for entry in found)
                print(f"{device:<14} {length:>5g} {region:<10} {len(found):>6} {100 * worst[0]:>+10.2f} "
                      f"{worst[1]:>8.3f} {1000 * worst_vgs:>12.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
