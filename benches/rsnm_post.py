# ----------------------------------------------------------------------------
# rsnm_post.py : read SNM of each cell from the butterflies
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moiret import MeasureError, measure, waves  # noqa: E402

CELLS           = 16
FORCE_TOLERANCE = 1e-3
FILE_NAME       = re.compile(r"cell(\d+)_(qsweep|qbsweep)\.txt")


def cell_indices(folder):
    found = {}
    for path in folder.iterdir():
        match = FILE_NAME.fullmatch(path.name)
        if match:
            found.setdefault(int(match.group(1)), set()).add(match.group(2))
    return found


def forced(data, name):
    # a file written from the other sweep's plot would not follow its own scale
    node = data[name]
    if np.max(np.abs(node - data["v-sweep"])) > FORCE_TOLERANCE:
        raise MeasureError(f"{data.path}: {name} does not follow the sweep")
    return node


def butterfly(folder, index):
    name_q = f"v(xc{index}.q)"
    name_qb = f"v(xc{index}.qb)"
    sweep_q = waves.load(folder / f"cell{index}_qsweep.txt")
    sweep_qb = waves.load(folder / f"cell{index}_qbsweep.txt")
    return measure.read_snm(forced(sweep_q, name_q), sweep_q[name_qb],
                            forced(sweep_qb, name_qb), sweep_qb[name_q])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not folder.is_dir():
        sys.exit(f"rsnm_post: run folder {folder} does not exist")

    # every cell must have both halves
    found = cell_indices(folder)
    missing = [index for index in range(CELLS) if found.get(index) != {"qsweep", "qbsweep"}]
    if missing:
        sys.exit(f"rsnm_post: butterfly files missing for cells {missing} in {folder}")

    results = []
    try:
        for index in sorted(found):
            results.append((index, *butterfly(folder, index)))
    except MeasureError as error:
        sys.exit(f"rsnm_post: {error}")

    # per-cell table
    print(f"{'cell':>4}  {'snm_mv':>8}  {'q_low_mv':>8}  {'q_high_mv':>9}")
    for index, snm, lobe1, lobe2 in results:
        print(f"{index:>4}  {snm * 1e3:8.1f}  {lobe1 * 1e3:8.1f}  {lobe2 * 1e3:9.1f}")

    smallest = measure.worst([snm for _, snm, _, _ in results], "min")
    print(f"rsnm_mv = {smallest * 1e3:.2f}")


if __name__ == "__main__":
    main()
