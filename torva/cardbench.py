"""Model card bench: characterise the blocks at this corner and write the card into the run folder."""

import os
import sys

from torva import modelbench
from torva.spiceout import OutputError

CARD = "torva_model.card"


def run(folder, header, netlist, vdd, vref, temp, ibias):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(modelbench.SPICEINIT)

    pass_fit, divider, speeds = modelbench.characterise(folder, header, netlist, vdd, vref, temp)
    card = modelbench.model_card(pass_fit, divider, speeds, ibias)
    with open(os.path.join(folder, CARD), "w") as handle:
        handle.write(card + "\n")

    return {
        "vos_eco_mv": 1e3 * speeds[0]["vos"],
        "vos_fast_mv": 1e3 * speeds[1]["vos"],
        "chord_gain_eco_db": speeds[0]["chord_gain_db"],
        "chord_gain_fast_db": speeds[1]["chord_gain_db"],
        "divider_ua": 1e6 * divider["current"],
        "pass_vth": pass_fit["vth"],
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        ibias = float(os.environ["SIGNOFF_IBIAS"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except KeyError as missing:
        print(f"cardbench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"cardbench: {error}", file=sys.stderr)
        return 2
    try:
        result = run(folder, header, netlist, vdd, vref, temp, ibias)
    except (OSError, OutputError) as error:
        print(f"cardbench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
