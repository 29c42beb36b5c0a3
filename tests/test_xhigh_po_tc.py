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

SCALES = (0.85, 1.15)
TEMPS = (-40, 27, 125)


def body_factor(temperature, scale=1.0):
    delta = temperature - TNOM
    return 1 + scale * TC1 * delta + TC2 * delta ** 2


def run_deck(folder, template, model, scale):
    """One ngspice run of the case deck, with a later .param setting tc1's scale when given."""
    deck = template.replace("PDK_ROOT", os.environ["PDK_ROOT"]).replace("XHIGH_TC", str(model))
    if scale is not None:
        deck = deck.replace(f".include {model}\n", f".include {model}\n.param xhigh_tc1_scale = {scale}\n")
        assert f"xhigh_tc1_scale = {scale}" in deck
    name = "nominal" if scale is None else f"scale_{scale}"
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    found = {}
    for match in re.finditer(r"^t(-?\d+) (r_kit|r_tc) = ([-+0-9.eE]+)", done.stdout, re.M):
        found[(int(match.group(1)), match.group(2))] = float(match.group(3))
    assert len(found) == 6, done.stdout[-2000:]
    return found


@pytest.fixture(scope="module")
def resistances(tmp_path_factory):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A")
    folder = tmp_path_factory.mktemp("xhigh")
    model = folder / "xhigh_po_tc.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/xhigh_po_tc.py"), str(model),
                    "--pdk-root", pdk], check=True)
    template = (CASES / "xhigh_po_tc.sp").read_text()
    return {scale: run_deck(folder, template, model, scale) for scale in (None,) + SCALES}


def test_kit_device_is_flat(resistances):
    kit = [resistances[None][(t, "r_kit")] for t in TEMPS]
    assert max(kit) / min(kit) - 1 < 1e-3


@pytest.mark.parametrize("temperature", [-40, 125])
def test_restored_device_follows_model_card(resistances, temperature):
    ratio = resistances[None][(temperature, "r_tc")] / resistances[None][(27, "r_tc")]
    expected = body_factor(temperature) / body_factor(27)
    assert ratio == pytest.approx(expected, rel=2e-3)


def test_restored_device_matches_kit_near_tnom(resistances):
    ratio = resistances[None][(27, "r_tc")] / resistances[None][(27, "r_kit")]
    assert ratio == pytest.approx(body_factor(27), rel=2e-3)


@pytest.mark.parametrize("scale", SCALES)
@pytest.mark.parametrize("temperature", [-40, 125])
def test_scaled_copy_follows_scaled_tc1(resistances, scale, temperature):
    scaled = resistances[scale]
    ratio = scaled[(temperature, "r_tc")] / scaled[(27, "r_tc")]
    assert ratio == pytest.approx(body_factor(temperature, scale) / body_factor(27, scale), rel=2e-3)

    # Against the nominal copy at the same temperature, which the 27 C point does not enter
    against = scaled[(temperature, "r_tc")] / resistances[None][(temperature, "r_tc")]
    assert against == pytest.approx(body_factor(temperature, scale) / body_factor(temperature), rel=1e-3)


@pytest.mark.parametrize("scale", SCALES)
def test_scale_leaves_the_kit_device(resistances, scale):
    for temperature in TEMPS:
        kit = resistances[scale][(temperature, "r_kit")]
        assert kit == pytest.approx(resistances[None][(temperature, "r_kit")], rel=1e-6)
