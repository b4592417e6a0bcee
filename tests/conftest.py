"""Test setup"""

import sys
from pathlib import Path

# Import the package from this work tree whatever directory pytest starts in
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
