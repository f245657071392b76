# Tool defaults for machines of the project's kind, sourced by install.sh, make and .ci/run

if [ -z "${PDK_ROOT:-}" ] && [ -d /opt/pdk ]; then
  export PDK_ROOT=/opt/pdk
fi

# rustup's toolchains stay in root's folder when HOME points elsewhere
if [ -z "${RUSTUP_HOME:-}" ] && [ ! -d "${HOME:-}/.rustup" ] && [ -d /root/.rustup ]; then
  export RUSTUP_HOME=/root/.rustup
fi

if ! command -v cargo >/dev/null 2>&1 && [ -d /root/.cargo/bin ]; then
  export PATH="/root/.cargo/bin:$PATH"
fi
