import unittest


class Error(unittest.TestCase):
    def test_passes(self):
        self.assertEqual(1 + 1, 2)

    def test_raises(self):
        raise RuntimeError("an error must not count as a pass")


if __name__ == "__main__":
    unittest.main()
