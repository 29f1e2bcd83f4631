import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_ct_rx_schematic_is_generated_from_its_table():
    sys.path.insert(0, str(ROOT / "xschem"))
    try:
        import ct_rx_gen
    finally:
        sys.path.pop(0)
    assert (ROOT / "xschem" / "ct_rx.sch").read_text() == ct_rx_gen.build()


def test_ct_rx_table_has_a_reason_for_every_device():
    sys.path.insert(0, str(ROOT / "xschem"))
    try:
        import ct_rx_gen
    finally:
        sys.path.pop(0)
    names = [row[0] for row in ct_rx_gen.DEVICES] + [row[0] for row in ct_rx_gen.PASSIVES]
    assert len(names) == len(set(names))
    assert all(row[-1].strip() for row in ct_rx_gen.DEVICES + ct_rx_gen.PASSIVES)
