import json
import sys

import pya


def render(item, task):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(item["gds"], False)
    top = view.cellview(0).layout().cell(item["cell"])
    if top is None:
        raise RuntimeError(f"{item['gds']} holds no cell {item['cell']}")
    view.cellview(0).cell = top
    view.load_layer_props(task["layers"])

    # Every level of hierarchy is shown, so the kit's device cells are drawn with the cell.
    view.max_hier()
    view.zoom_fit()
    image = view.get_image_with_options(task["width"], task["height"], 1, 1, 0, pya.DBox(), False)

    # The kit's layer properties give only a few dozen colours, so an indexed image is the same picture at
    # about half the size.
    image = image.convertToFormat(pya.QImage.Format_Indexed8, pya.Qt.ThresholdDither | pya.Qt.AvoidDither)
    image.setText("Comment", item["comment"])
    if not image.save(item["png"], "PNG"):
        raise RuntimeError(f"{item['png']} was not written")


# job is set on the command line (-rd job=FILE).
with open(job) as handle:  # noqa: F821
    task = json.load(handle)
failed = []
for item in task["pictures"]:
    try:
        render(item, task)
    except Exception as error:
        failed.append(f"{item['cell']}: {error}")
with open(task["status"], "w") as handle:
    json.dump({"failed": failed}, handle)
sys.exit(1 if failed else 0)
