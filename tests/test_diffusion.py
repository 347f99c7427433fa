"""Drawn diffusion of a GDS"""

import importlib.util
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("diffusion", ROOT / "layout" / "diffusion.py")
diffusion = importlib.util.module_from_spec(spec)
spec.loader.exec_module(diffusion)


def row(path, implant=(93, 44), labelled=True):
    """Three strips of n diffusion between two gates, the outer two joined on li as a and the inner one b."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")

    def draw(number, *boxes):
        layer = layout.layer(*number)
        for box in boxes:
            cell.shapes(layer).insert(db.DBox(*box))

    draw((65, 20), (0, 0, 1.47, 8))
    if implant:
        draw(implant, (-0.2, -0.2, 1.67, 8.2))
    draw((66, 20), (0.44, -0.2, 0.59, 8.2), (0.88, -0.2, 1.03, 8.2))
    draw((66, 44), (0.13, 1, 0.3, 1.17), (0.65, 1, 0.82, 1.17), (1.17, 1, 1.34, 1.17))
    draw((67, 20), (0.1, -1, 0.34, 7), (1.13, -1, 1.37, 7), (0.1, -1, 1.37, -0.8), (0.62, 0.9, 0.85, 7))
    if labelled:
        labels = layout.layer(67, 5)
        cell.shapes(labels).insert(db.DText("a", db.DTrans(db.DVector(0.2, 3))))
        cell.shapes(labels).insert(db.DText("b", db.DTrans(db.DVector(0.7, 3))))
    layout.write(str(path))
    return path


def test_each_net_sums_its_strips(tmp_path):
    totals = diffusion.drawn(row(tmp_path / "row.gds"))
    assert totals.keys() == {("a", "n"), ("b", "n")}
    assert totals[("a", "n")] == pytest.approx((2 * 0.44 * 8, 4 * (0.44 + 8)))
    assert totals[("b", "n")] == pytest.approx((0.29 * 8, 2 * (0.29 + 8)))


def test_probes_name_unlabelled_nets(tmp_path):
    gds = row(tmp_path / "row.gds", labelled=False)
    totals = diffusion.drawn(gds, [(0.2, 3, "li", "a"), (0.7, 3, "sd", "b"), (5, 5, "li", "c")])
    assert totals.keys() == {("a", "n"), ("b", "n")}
    with pytest.raises(ValueError, match="nothing names"):
        diffusion.drawn(gds, [(0.2, 3, "li", "a")])


def test_a_probe_that_contradicts_a_label_fails(tmp_path):
    with pytest.raises(ValueError, match="labelled a"):
        diffusion.drawn(row(tmp_path / "row.gds"), [(1.2, 3, "li", "b")])


def test_diffusion_without_an_implant_fails(tmp_path):
    with pytest.raises(ValueError, match="implant"):
        diffusion.drawn(row(tmp_path / "row.gds", implant=None))


@pytest.mark.parametrize("value, reference, wrong", [(364.64, 364.64001, False), (546.96, 364.64, True),
                                                     (2523.16, 2523.18, False), (0.0, 0.02, True)])
def test_differs(value, reference, wrong):
    assert diffusion.differs(value, reference) == wrong
