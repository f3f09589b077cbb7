"""Model card bench: characterise the blocks at this corner and write the card into the run folder."""

import os
import sys

from torva import modelbench

CARD = "torva_model.card"


def run(root, folder, vdd, vref, temp, ibias):
    modelbench.prepare(root, folder, model=False)

    pass_fit, divider, speeds = modelbench.characterise(folder, vdd, vref, temp)
    card = modelbench.model_card(pass_fit, divider, speeds, ibias, vdd)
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
    return modelbench.command("cardbench", lambda setting: run(
        os.getcwd(), setting["folder"], setting["vdd"], setting["vref"], setting["temp"], setting["ibias"]))


if __name__ == "__main__":
    sys.exit(main())
