# Test set-up
import sys
from pathlib import Path

# the tree under test comes first, so a patched copy tests its own code
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
