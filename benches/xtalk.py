import sys
from pathlib import Path

# The checkout's own package comes first, so that signoff's patched copies run their own code
# and not the one the virtual environment was installed from
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tocsin.bench import main  # noqa: E402

sys.exit(main(["xtalk"]))
