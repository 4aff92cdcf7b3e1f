import unittest

from benches import review_runs

EXPECTED = [("R2", "demux", "words", 8, 8), ("R2", "demux", "edges", 64, 64), ("C4", "gate", "cleared", 1, 1)]


class Figures(unittest.TestCase):
    def test_reads_name_value_lines(self):
        found = review_runs.figures("words = 8\nedges = 64\nheld_high = 1.0000000000e+00\n")
        self.assertEqual(found, {"words": 8.0, "edges": 64.0, "held_high": 1.0})

    def test_last_value_counts(self):
        self.assertEqual(review_runs.figures("words = 7\nwords = 8\n")["words"], 8.0)

    def test_garbled_value_fails(self):
        with self.assertRaises(review_runs.ReviewError):
            review_runs.figures("words = eight\n")


class Judge(unittest.TestCase):
    def test_met(self):
        lines, misses = review_runs.judge({"words": 8, "edges": 64}, "demux", EXPECTED)
        self.assertEqual(misses, 0)
        self.assertEqual(len(lines), 2)

    def test_half_the_words_fail(self):
        _, misses = review_runs.judge({"words": 4, "edges": 64}, "demux", EXPECTED)
        self.assertEqual(misses, 1)

    def test_one_extra_edge_fails_either_side(self):
        self.assertEqual(review_runs.judge({"words": 8, "edges": 65}, "demux", EXPECTED)[1], 1)
        self.assertEqual(review_runs.judge({"words": 8, "edges": 63}, "demux", EXPECTED)[1], 1)

    def test_missing_figure_fails(self):
        lines, misses = review_runs.judge({"words": 8}, "demux", EXPECTED)
        self.assertEqual(misses, 1)
        self.assertIn("not printed", lines[-1])

    def test_other_bench_not_judged(self):
        self.assertEqual(review_runs.judge({}, "gate", EXPECTED)[1], 1)
        self.assertEqual(len(review_runs.judge({}, "gate", EXPECTED)[0]), 1)


if __name__ == "__main__":
    unittest.main()
