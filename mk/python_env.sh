# PYTHON WITH NUMPY AND MATPLOTLIB
# Sourced from the project's top folder by .ci/run and by the README's set-up.
# pip is never run on an externally managed interpreter: the distribution's
# packages come first, and a virtual environment under build/ otherwise.

python_modules() {
    python3 -c "import numpy, matplotlib" 2>/dev/null
}

if [ -x build/venv/bin/python3 ]; then
    PATH="$PWD/build/venv/bin:$PATH"
    export PATH
fi

if ! python_modules && [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null &&
   [ "$(python3 -c 'import sys; print(sys.base_prefix)')" = /usr ]; then
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends \
        python3-numpy python3-matplotlib >/dev/null ||
        echo "python: the distribution's numpy and matplotlib did not install, trying a virtual environment"
fi

if ! python_modules; then
    if [ ! -x build/venv/bin/python3 ]; then
        mkdir -p build
        python3 -m venv build/venv
    fi
    build/venv/bin/python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib
    PATH="$PWD/build/venv/bin:$PATH"
    export PATH
fi

if ! python_modules; then
    echo "python: $(command -v python3) has no numpy or matplotlib"
    return 1 2>/dev/null || exit 1
fi
echo "python: $(command -v python3), $(python3 -c 'import numpy, matplotlib; print("numpy", numpy.__version__, "matplotlib", matplotlib.__version__)')"
