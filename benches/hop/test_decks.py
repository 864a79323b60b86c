import re
import unittest
from pathlib import Path

import figures

BENCHES = Path(__file__).resolve().parents[1]
REFERENCE = "rep_lvt_x8"
UNDER_TEST = re.compile(r"^(xcell(?:_drive|_receive)?\s.*\s)(\S+)$")


def differences(text, cell, reference):
    """How a hop deck of cell departs from the reference deck with its own cell in the chain under test."""
    found = []
    lines = text.splitlines()
    named = [match[2] for match in map(UNDER_TEST.match, lines) if match]
    if named != [cell] * 3:
        found.append(f"the chain under test holds {', '.join(named)}")
    lines[0] = lines[0].replace(f"hop of {cell} on", f"hop of {REFERENCE} on", 1)
    for i, line in enumerate(lines):
        match = UNDER_TEST.match(line)
        if match:
            lines[i] = match[1] + REFERENCE
    if lines != reference.splitlines():
        found.append("it differs from hop_lvt_x8.sp outside the chain under test")
    return found


class Decks(unittest.TestCase):
    def test_every_hop_deck_is_the_reference_deck_with_its_own_cell(self):
        reference = (BENCHES / "hop_lvt_x8.sp").read_text()
        self.assertIn(f'echo "{figures.SENTINEL}"', reference)
        decks = sorted(BENCHES.glob("hop_*.sp"))
        self.assertEqual([deck.stem for deck in decks],
                         ["hop_hvt_x8", "hop_lvt_x8", "hop_mix30_x8", "hop_svtdn_x8", "hop_svtup_x8"])
        for deck in decks:
            cell = "rep_" + deck.stem[len("hop_"):]
            self.assertEqual(differences(deck.read_text(), cell, reference), [], deck.name)

    def test_a_copy_of_another_cell_or_a_changed_line_is_found(self):
        reference = (BENCHES / "hop_lvt_x8.sp").read_text()
        text = (BENCHES / "hop_hvt_x8.sp").read_text()
        receiver = "xcell_receive cell_far cell_receive_out 0 0 cell_drive cell_drive rep_hvt_x8"
        self.assertIn(receiver, text)
        self.assertEqual(len(differences(text.replace(receiver, receiver.replace("rep_hvt_x8", "rep_lvt_x8")),
                                         "rep_hvt_x8", reference)), 1)
        self.assertEqual(len(differences(text.replace("t_fall=1.6n", "t_fall=1.2n"), "rep_hvt_x8", reference)), 1)


if __name__ == "__main__":
    unittest.main()
