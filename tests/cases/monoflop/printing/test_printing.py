import sys
import unittest


class Printing(unittest.TestCase):
    def test_prints_last(self):
        sys.stdout.write("written after the summary\n")

    def test_passes(self):
        self.assertTrue(True)
