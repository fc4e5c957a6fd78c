# ==============================================================================
# conftest.py : puts python/ on the path of the tests
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
CASES = os.path.join(os.path.dirname(__file__), "cases")
