# ----------------------------------------------------------------------------
# test_xhigh_po_tc.py    Restored res_xhigh_po TC against its model card
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# Model card of the kit's resbody at 2000 ohm/sq: tc1 = -1.47e-3 - 5e-7 rs
TC1 = -2.47e-3
TC2 = 2.7e-6
TNOM = 25.0


def body_factor(temperature):
    delta = temperature - TNOM
    return 1 + TC1 * delta + TC2 * delta ** 2


@pytest.fixture(scope="module")
def resistances(tmp_path_factory):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A")
    folder = tmp_path_factory.mktemp("xhigh")
    model = folder / "xhigh_po_tc.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/xhigh_po_tc.py"), str(model),
                    "--pdk-root", pdk], check=True)
    deck = (CASES / "xhigh_po_tc.sp").read_text()
    deck = deck.replace("PDK_ROOT", pdk).replace("XHIGH_TC", str(model))
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    found = {}
    for match in re.finditer(r"^t(-?\d+) (r_kit|r_tc) = ([-+0-9.eE]+)", done.stdout, re.M):
        found[(int(match.group(1)), match.group(2))] = float(match.group(3))
    assert len(found) == 6, done.stdout[-2000:]
    return found


def test_kit_device_is_flat(resistances):
    kit = [resistances[(t, "r_kit")] for t in (-40, 27, 125)]
    assert max(kit) / min(kit) - 1 < 1e-3


@pytest.mark.parametrize("temperature", [-40, 125])
def test_restored_device_follows_model_card(resistances, temperature):
    ratio = resistances[(temperature, "r_tc")] / resistances[(27, "r_tc")]
    expected = body_factor(temperature) / body_factor(27)
    assert ratio == pytest.approx(expected, rel=2e-3)


def test_restored_device_matches_kit_near_tnom(resistances):
    assert resistances[(27, "r_tc")] / resistances[(27, "r_kit")] == pytest.approx(body_factor(27), rel=2e-3)
