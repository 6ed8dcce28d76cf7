import pathlib
import unittest

from scripts import split_supplies


LEVEL = """* level
.subckt level a b vdd vss
xone a n1 vdd vss blk
xtwo n1
+ b vdd vss blk
xlow b n2 vdd vss sub
r1 a b 1k
.ends
"""

BLOCKS = {"xone": "vdd_one", "xtwo": "vdd_two", "xlow": None}


class Split(unittest.TestCase):
    def test_known_answer(self):
        lines = split_supplies.split(LEVEL, BLOCKS).splitlines()
        self.assertIn("xone a n1 vdd_one vss blk", lines)
        self.assertIn("xtwo n1 b vdd_two vss blk", lines)
        # a level split below keeps the supply, and the subcircuit's port stays
        self.assertIn("xlow b n2 vdd vss sub", lines)
        self.assertIn(".subckt level a b vdd vss", lines)
        self.assertIn("r1 a b 1k", lines)

    def test_unmapped_supply_line_fails(self):
        with self.assertRaises(ValueError):
            split_supplies.split(LEVEL.replace("r1 a b 1k", "r1 a vdd 1k"), BLOCKS)

    def test_missing_instance_fails(self):
        with self.assertRaises(ValueError):
            split_supplies.split(LEVEL, dict(BLOCKS, xthree="vdd_three"))

    def test_project_hierarchy_changes_only_supply_words(self):
        root = pathlib.Path(__file__).resolve().parent.parent / "spice"
        for name, blocks in split_supplies.BLOCKS.items():
            text = (root / name).read_text()
            before = [line.split() for line in split_supplies.unwrapped(text)]
            after = [line.split() for line in split_supplies.split(text, blocks).splitlines()]
            self.assertEqual(len(before), len(after), name)
            for old, new in zip(before, after):
                self.assertEqual(len(old), len(new), name)
                for word, moved in zip(old, new):
                    if word != moved:
                        self.assertEqual(word, "vdd", name)
                        self.assertIn(moved, set(blocks.values()), name)


if __name__ == "__main__":
    unittest.main()
