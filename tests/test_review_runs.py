import unittest

from benches import review_runs

EXPECTED = [("R2", "demux", "words", 8, 8), ("R2", "demux", "edges", 64, 64), ("C4", "gate", "cleared", 1, 1)]


class Judge(unittest.TestCase):
    def test_met(self):
        lines, misses = review_runs.judge("words = 8\nedges = 64\n", "demux", EXPECTED)
        self.assertEqual(misses, 0)
        self.assertEqual(len(lines), 2)

    def test_ngspice_print_format(self):
        self.assertEqual(review_runs.judge("cleared = 1.0000000000e+00\n", "gate", EXPECTED)[1], 0)

    def test_half_the_words_fail(self):
        _, misses = review_runs.judge("words = 4\nedges = 64\n", "demux", EXPECTED)
        self.assertEqual(misses, 1)

    def test_one_extra_edge_fails_either_side(self):
        self.assertEqual(review_runs.judge("words = 8\nedges = 65\n", "demux", EXPECTED)[1], 1)
        self.assertEqual(review_runs.judge("words = 8\nedges = 63\n", "demux", EXPECTED)[1], 1)

    def test_missing_figure_fails(self):
        lines, misses = review_runs.judge("words = 8\n", "demux", EXPECTED)
        self.assertEqual(misses, 1)
        self.assertIn("not printed", lines[-1])

    def test_garbled_figure_fails(self):
        self.assertEqual(review_runs.judge("words = eight\nedges = 64\n", "demux", EXPECTED)[1], 1)

    def test_other_bench_not_judged(self):
        lines, misses = review_runs.judge("", "gate", EXPECTED)
        self.assertEqual((len(lines), misses), (1, 1))


if __name__ == "__main__":
    unittest.main()
