import unittest

import numpy as np

from benches import lane, measure, stimulus


def words_of(bits):
    return [list(bits[8 * j:8 * j + 8]) for j in range(len(bits) // 8)]


class CompareRead(unittest.TestCase):
    sent = stimulus.prbs7(64, 0x5A)

    def test_whole_burst(self):
        self.assertEqual(lane.compare_read(self.sent, words_of(self.sent)), (64, 0))

    def test_lost_word_lowers_bits_and_raises_errors(self):
        words = words_of(self.sent)
        del words[7]
        self.assertEqual(lane.compare_read(self.sent, words), (56, 8))

    def test_lost_first_word_shifts_the_rest(self):
        words = words_of(self.sent)[1:]
        bits, errors = lane.compare_read(self.sent, words)
        self.assertEqual(bits, 56)
        shifted = int(np.sum(self.sent[:56] != self.sent[8:]))
        self.assertEqual(errors, shifted + 8)

    def test_one_wrong_bit(self):
        received = self.sent.copy()
        received[63] ^= 1
        self.assertEqual(lane.compare_read(self.sent, words_of(received)), (64, 1))

    def test_extra_word(self):
        words = words_of(self.sent) + [[0] * 8]
        self.assertEqual(lane.compare_read(self.sent, words), (64, 8))

    def test_no_word(self):
        self.assertEqual(lane.compare_read(self.sent, []), (0, 64))

    def test_garbled_word(self):
        words = words_of(self.sent)
        words[2] = words[2][:7]
        with self.assertRaises(measure.MeasureError):
            lane.compare_read(self.sent, words)
        words = words_of(self.sent)
        words[3][0] = 2
        with self.assertRaises(measure.MeasureError):
            lane.compare_read(self.sent, words)


if __name__ == "__main__":
    unittest.main()
