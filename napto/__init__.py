"""napto: the SKY130 all-pass section's model, benches and checks."""
import os as _os
from pathlib import Path as _Path

# matplotlib keeps its cache under build/, never in the user's home
_os.environ.setdefault("MPLCONFIGDIR", str(_Path(__file__).resolve().parent.parent / "build" / "home" / "matplotlib"))
