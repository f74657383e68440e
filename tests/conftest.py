import sys
from pathlib import Path

# Import the project's package from this checkout when pytest is run without -m
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
