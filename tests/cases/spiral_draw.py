import json
import os

import pya

request = json.loads(open(spec).read())
for case in request["cases"]:
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(request["cell"])
    metal = layout.layer(126, 0)
    pieces = []
    for item in case["spirals"]:
        cell = layout.create_cell("inductor2", "SG13_dev", item["parameters"])
        if cell is None:
            raise RuntimeError("SG13_dev has no inductor2 PCell")
        trans = pya.DCplxTrans(1.0, item["angle"], item["mirror"], item["at"][0], item["at"][1])
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

        # a TopMetal1 stub from each pin to the marker, as the generator draws it
        marker = cell.dbbox_per_layer(layout.layer(27, 0))
        for shape in cell.each_shape(layout.layer(27, 2)):
            pad = shape.dbbox()
            lead = pya.DBox(pad.left, pad.bottom, pad.right, marker.bottom).transformed(trans)
            top.shapes(metal).insert(lead)
            box = [round(value / layout.dbu) for value in (lead.left, lead.bottom, lead.right, lead.top)]
            pieces.append({"kind": "device", "net": f"{item['name']}_{len(pieces)}", "layer": "TopMetal1",
                           "box": box, "device": item["name"]})
    path = os.path.join(request["folder"], case["name"] + ".gds")
    layout.write(path)
    with open(os.path.join(request["folder"], case["name"] + ".routing.json"), "w") as file:
        json.dump({"cell": request["cell"], "dbu": layout.dbu, "pieces": pieces}, file)
