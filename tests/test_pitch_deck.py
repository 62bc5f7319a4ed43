import klayout.db as db
import pytest
import yaml

from swidri.layout import TEMPLATE, cell_params, check_stacks, draw_many

STACKS = ("swd_stack_cc8", "swd_stack_sg8")
BOUNDARY = db.LayerInfo(189, 4)
METAL1 = db.LayerInfo(8, 0)
METAL2 = db.LayerInfo(10, 0)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stacks")
    seven = dict(cell_params("swd_stack_cc8"), cell="seven")
    seven["slices"] = seven["slices"][:7]
    jobs = [(cell_params(stack), folder / f"{stack}.gds") for stack in STACKS]
    jobs.append((seven, folder / "seven.gds"))
    assert draw_many(jobs) == {}
    return folder


def edited(drawn, tmp_path, change, source="swd_stack_cc8"):
    """A copy of a drawn stack, flattened and changed, under the stack's own name."""
    layout = db.Layout()
    layout.read(str(drawn / f"{source}.gds"))
    top = layout.top_cell()
    change(layout, top)
    layout.rename_cell(top.cell_index(), "swd_stack_cc8")
    layout.write(str(tmp_path / "swd_stack_cc8.gds"))
    return tmp_path


def slice_span(layout, top, index):
    """x range in dbu of the index-th cell from the left (0 is the left end cap)."""
    boxes = sorted((s.box for s in top.shapes(layout.layer(BOUNDARY)).each()), key=lambda b: b.left)
    return boxes[index].left, boxes[index].right


def move_cell(index, dx):
    def change(layout, top):
        left, right = slice_span(layout, top, index)
        for layer in layout.layer_indexes():
            shapes = top.shapes(layer)
            inside = [s for s in shapes.each() if s.bbox().left >= left and s.bbox().right <= right]
            for shape in inside:
                shape.transform(db.Trans(dx, 0))
    return change


def move_en_track(dx):
    def change(layout, top):
        left, right = slice_span(layout, top, 2)
        for shape in top.shapes(layout.layer(METAL2)).each():
            box = shape.bbox()
            if left <= box.left and box.right <= right and box.width() == 200 and box.height() == 2100:
                shape.transform(db.Trans(dx, 0))
    return change


def narrow_rail(layout, top):
    left, right = slice_span(layout, top, 3)
    shapes = top.shapes(layout.layer(METAL1))
    rail = next(s for s in shapes.each() if s.box.left == left and s.box.right == right and s.box.bottom == -220)
    rail.box = db.Box(left, -220, right, 215)


def run(folder, template=TEMPLATE, stacks=("swd_stack_cc8",)):
    passed, lines = check_stacks(folder, list(stacks), template)
    return passed, "\n".join(lines)


def test_clean_stacks_pass(drawn):
    passed, text = run(drawn, stacks=STACKS)
    assert passed, text
    assert "pitch" not in text and "track" not in text


@pytest.mark.parametrize("dx", [5, -5])
def test_slice_one_grid_step_off_fails(drawn, tmp_path, dx):
    passed, text = run(edited(drawn, tmp_path, move_cell(2, dx)))
    assert not passed
    assert "slice 1 at x" in text and "pitch from the previous cell" in text
    assert "tap at x" not in text.split("slice 1 at x")[0]


@pytest.mark.parametrize("dx", [5, -5])
def test_en_track_one_grid_step_off_fails(drawn, tmp_path, dx):
    passed, text = run(edited(drawn, tmp_path, move_en_track(dx)))
    assert not passed
    expected = f"EN track at x {5.76 + dx / 1000:.3f} um from the slice's left edge, template 5.760 um"
    assert expected in text
    assert text.count("FAIL") == 1


def test_rail_five_nm_narrow_fails(drawn, tmp_path):
    passed, text = run(edited(drawn, tmp_path, narrow_rail))
    assert not passed
    assert "slice 2 at x 7.680 um: VSS rail from y -0.220 to 0.215 um, template -0.220 to 0.220 um" in text


def test_stack_of_seven_slices_fails(drawn, tmp_path):
    passed, text = run(edited(drawn, tmp_path, lambda layout, top: None, source="seven"))
    assert not passed
    assert "11 cells drawn side by side where the template has 12" in text


def test_missing_gds_fails(tmp_path):
    passed, text = run(tmp_path)
    assert not passed and "no GDS" in text


def test_garbled_template_fails(drawn, tmp_path):
    template = tmp_path / "slice.yaml"
    template.write_text("stacks: [unclosed\n")
    passed, text = run(drawn, template)
    assert not passed


def test_stack_missing_from_the_template_fails(drawn, tmp_path):
    data = yaml.safe_load(TEMPLATE.read_text())
    data["stacks"].pop("swd_stack_cc8")
    template = tmp_path / "slice.yaml"
    template.write_text(yaml.safe_dump(data))
    passed, text = run(drawn, template)
    assert not passed and "stacks.swd_stack_cc8" in text
