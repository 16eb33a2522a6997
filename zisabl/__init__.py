# ============================================================================
# zisabl/__init__.py   SABL cell generator for SKY130
# ============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
