import sys
import tomllib
from pathlib import Path

project = tomllib.loads((Path(__file__).resolve().parents[1] / "pyproject.toml").read_text())["project"]
packages = list(project["dependencies"])
for extra in sys.argv[1:]:
    packages += project["optional-dependencies"][extra]
print(" ".join(packages))
