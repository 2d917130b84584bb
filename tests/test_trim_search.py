# Trim search on a fixture with every slice in dump

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = ["nictri_ctrl", "nictri_switch", "nictri_dummy", "nictri_casbias", "nictri_gbias", "nictri_refmirror", "nictri_dumpbias"]


def spice_init(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def test_trim_search_stops_when_no_slice_reaches_the_outputs(tmp_path):
    for cell in CELLS:
        if not (ROOT / f"build/xschem/{cell}.spice").is_file():
            pytest.fail(f"build/xschem/{cell}.spice is missing: run make netlists")
    if shutil.which("ngspice") is None or shutil.which("patch") is None:
        pytest.fail("ngspice and patch are needed")

    # plant the fault in a copy
    print("copying the benches and planting every slice in dump")
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    fault = ROOT / "tests/faults/trim_all_dump.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # run the search at the typical corner
    models = KIT / "libs.tech/ngspice/models"
    deck = ["* trim search with every slice in dump",
            f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ", ".param vdd=1.2 vddd=1.2",
            f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    deck += [f".include {ROOT}/build/xschem/{cell}.spice" for cell in CELLS]
    deck += [f".include {ROOT}/spice/{level}.spice" for level in ("nictri_slice", "nictri_array", "nictri")]
    deck += [f".include {tmp_path}/benches/include/dc_fixture.inc", f".include {tmp_path}/benches/include/trim_search.inc",
             ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    spice_init(tmp_path)
    print("running the trim search")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    assert "Error: trim search: the untrimmed full scale" in log, log[-2000:]
    assert "trim_code =" not in log
