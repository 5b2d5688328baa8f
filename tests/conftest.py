import sys
from pathlib import Path

# Plain `pytest` does not put the checkout on the path as `python3 -m pytest` does.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
