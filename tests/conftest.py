"""Shared test set-up: the project root on sys.path, so the tests import this checkout."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
