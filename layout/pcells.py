import os
import re
import pya

out = globals().get("out", "build/gds/pcells")
schematic = globals().get("schematic", "cells/core.spice")
tg_schematic = globals().get("tg_schematic", "cells/tg.spice")


def microns(text):
    return float(re.sub(r"u$", "", text))


def cell_name(kind, w, l):
    return f"{kind}_w{w:g}_l{l:g}".replace(".", "p")


def instances(path):
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            yield model, params


# the tg's gate lengths stand in its own file
tg_length = {}
for model, params in instances(tg_schematic):
    tg_length[model] = microns(params["l"])

# distinct devices of the core
devices = {}
for model, params in instances(schematic):
    if model == "cap_cmim":
        w, l = microns(params["w"]), microns(params["l"])
        devices[cell_name("cmim", w, l)] = ("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
    elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        w, l = microns(params["w"]), microns(params["l"])
        kind = "nmos" if "nmos" in model else "pmos"
        devices[cell_name(kind, w, l)] = (kind + "HV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
    elif model == "tg":
        for kind, key in (("nmos", "wn"), ("pmos", "wp")):
            w, l = microns(params[key]), tg_length["sg13_hv_" + kind]
            devices[cell_name(kind, w, l)] = (kind + "HV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})

if not devices:
    raise SystemExit(f"no devices found in {schematic}")
os.makedirs(out, exist_ok=True)

# one layout a device, flattened so that the file holds no PCell reference
for name, (pcell, params) in sorted(devices.items()):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"no PCell {pcell} in SG13_dev")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(out, name + ".gds"))
    box = top.dbbox()
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um")
