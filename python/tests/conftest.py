import sys
from pathlib import Path

# The scripts are not a package, so the tests import them from python/.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
