#!/usr/bin/env python3
"""Model bench: simulates the chain's AC, noise and steady-state PRBS7 link at one corner, then runs the link model."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gralux import model  # noqa: E402
from gralux.decks import DeckError, Session  # noqa: E402
from gralux.measure import MeasureError, eye as measure_eye, read_wrdata  # noqa: E402

LIGHTS = (15, 50, 100)
AMPLITUDE = 20e-6
NOISE_BAND = 2e9
LINK_START = 0.3e-6
LINK_BITS = 254

DECKS = (
    ROOT / "benches" / "model" / "chain_ac.sp",
    ROOT / "benches" / "model" / "chain_noise.sp",
    ROOT / "benches" / "model" / "chain_link.sp",
)


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        session = Session()
        for deck in DECKS:
            session.simulate(deck)
    except DeckError as problem:
        fail(str(problem))
    folder = session.folder

    try:
        chains = [model.Transimpedance.from_file(folder / f"zt_{light}.dat") for light in LIGHTS]
        chain = chains[0]
        noise = model.read_table(folder / "noise.dat", ("frequency", "density"))
        link = read_wrdata(folder / "link.dat")
        if "outp" not in link or "outn" not in link:
            raise model.ModelError("link.dat needs columns outp and outn")

        # transistors
        transistor_eye = measure_eye(link["time"], link["outp"] - link["outn"], LINK_START, LINK_BITS)["eye"]

        # model
        model_eye = model.prbs7_eye(chain, AMPLITUDE, LINK_BITS)["eye"]
        main_cursor, isi_sum = model.isi(chain)
        sigma = model.integrated_noise(noise[:, 0], noise[:, 1])
        input_noise = model.integrated_noise(noise[:, 0], noise[:, 1], NOISE_BAND) / chain.midband()
        sensitivity = model.sensitivity(model_eye / AMPLITUDE, sigma)
        f_low = model.worst_low_cutoff(chains)
        wander = model.wander_db(model.PRBS31_LONGEST_RUN, f_low)
        error = model.agreement_pct(model_eye, transistor_eye)
    except (model.ModelError, MeasureError) as problem:
        fail(str(problem))

    print(f"zt_dbohm = {20 * model.math.log10(chain.midband()):.2f}")
    print(f"bw_mhz = {chain.bandwidth() / 1e6:.1f}")
    print(f"main_cursor_mv = {main_cursor * AMPLITUDE * 1e3:.2f}")
    print(f"isi_mv = {isi_sum * AMPLITUDE * 1e3:.2f}")
    print(f"eye_mv = {model_eye * 1e3:.2f}")
    print(f"transistor_eye_mv = {transistor_eye * 1e3:.2f}")
    print(f"eye_error_pct = {error:.2f}")
    print(f"output_noise_mv = {sigma * 1e3:.3f}")
    print(f"irn_ua = {input_noise * 1e6:.4f}")
    print(f"sensitivity_uapp = {sensitivity * 1e6:.3f}")
    print(f"fl_khz = {f_low / 1e3:.2f}")
    print(f"wander_db = {wander:.4f}")


if __name__ == "__main__":
    main()
