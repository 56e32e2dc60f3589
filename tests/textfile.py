"""A test case that writes short text files for the readers under test, removed after each test."""

import os
import tempfile
import unittest


class TextFileCase(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name
