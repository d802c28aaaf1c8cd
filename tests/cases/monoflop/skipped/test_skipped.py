import unittest


class Skipped(unittest.TestCase):
    def test_passes(self):
        self.assertEqual(1 + 1, 2)

    @unittest.skip("a skipped test must not count as a pass")
    def test_skipped(self):
        self.fail("skipped test ran")


if __name__ == "__main__":
    unittest.main()
