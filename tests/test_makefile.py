import re
import subprocess
import sys

from conftest import ROOT


def test_the_libraries_depend_on_every_module_that_builds_them():
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^SESSION_MODULES := (.+)$", text, re.M).group(1).split()
    probe = (
        "import sys, ilpadcorner.__main__, ilpadcorner.session, ilpadcorner.views.liberty; "
        "print(' '.join(name for name in sys.modules if name.startswith('ilpadcorner.')))"
    )
    loaded = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    modules = {name.removeprefix("ilpadcorner.").replace(".", "/") for name in loaded}
    # packages are folders, not files of their own
    modules -= {"views"}
    assert sorted(listed) == sorted(modules)


def test_the_sdf_depends_on_every_module_that_writes_it():
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^SDF_MODULES := (.+)$", text, re.M).group(1).split()
    probe = "import sys, ilpadcorner.views.sdf; print(' '.join(name for name in sys.modules if name.startswith('ilpadcorner.')))"
    loaded = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    modules = {name.removeprefix("ilpadcorner.").replace(".", "/") for name in loaded} - {"views"}
    assert sorted(listed) == sorted(modules)
