#!/usr/bin/env python3
"""Power bench: the receiver with its sequencer as RTL, and the sequencer's routed gates in a deck of their own."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gralux.decks import DeckError, Session, figures  # noqa: E402

RECEIVER = ROOT / "benches" / "power" / "receiver.sp"
GATES = ROOT / "benches" / "power" / "gates.sp"


def main():
    try:
        session = Session()
        receiver = figures(session.simulate(RECEIVER), ("receiver_mw", "receiver_down_ua"))
        gates = figures(session.simulate(GATES), ("gates_down_ua", "gates_on_ua", "pull_rise_ns"))
    except DeckError as problem:
        print(f"power: {problem}", file=sys.stderr)
        sys.exit(1)

    vdd = float(session.vdd)
    print(f"receiver_mw = {receiver['receiver_mw']:.4f}")
    print(f"receiver_down_ua = {receiver['receiver_down_ua']:.4f}")
    print(f"gates_on_ua = {gates['gates_on_ua']:.3f}")
    print(f"gates_down_ua = {gates['gates_down_ua']:.4f}")
    print(f"enabled_mw = {receiver['receiver_mw'] + gates['gates_on_ua'] * vdd * 1e-3:.4f}")
    print(f"disabled_ua = {receiver['receiver_down_ua'] + gates['gates_down_ua']:.4f}")


if __name__ == "__main__":
    main()
