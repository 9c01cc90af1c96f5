#!/usr/bin/env bash
# Debian packages of make test and make sim, installed only where missing
set -euo pipefail

declare -A package=([tclsh]=tcl [make]=make [patch]=patch [git]=git [awk]=mawk [gnuplot]=gnuplot-nox)
missing=()
for command in "${!package[@]}"; do
  command -v "$command" >/dev/null || missing+=("${package[$command]}")
done
if ! echo 'package require tcltest 2' | tclsh >/dev/null 2>&1; then
  missing+=(tcl)
fi
[ ${#missing[@]} -gt 0 ] || exit 0
mapfile -t missing < <(printf '%s\n' "${missing[@]}" | sort -u)

# root installs directly, anyone else through sudo
sudo=""
if [ "$(id -u)" -ne 0 ]; then
  command -v sudo >/dev/null || { echo "packages: ${missing[*]} missing, and no sudo to install them" >&2; exit 1; }
  sudo=sudo
fi
echo "packages: installing ${missing[*]}"
# The variable goes through env, since after an empty $sudo the shell would
# run the assignment as a command.
$sudo apt-get update -qq
$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${missing[@]}"
