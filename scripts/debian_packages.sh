#!/bin/sh
# The Debian packages the build and the test run use, each installed without prompts when its
# command is missing (as root, or through sudo without a password). The EDA tools and the kit are
# not Debian packages: scripts/check_env.tcl names any that is missing.
#   sh scripts/debian_packages.sh
set -e
missing=""
for pair in tclsh:tcl make:make gnuplot:gnuplot-nox; do
    command -v "${pair%%:*}" >/dev/null 2>&1 || missing="$missing ${pair#*:}"
done
[ -n "$missing" ] || exit 0
echo "installing Debian packages:$missing"
sudo=""
[ "$(id -u)" -eq 0 ] || sudo="sudo -n"
export DEBIAN_FRONTEND=noninteractive
# the package lists may be missing or old on a fresh machine: fetch them once when the install fails
$sudo apt-get install -y -q --no-install-recommends $missing \
    || { $sudo apt-get update -q && $sudo apt-get install -y -q --no-install-recommends $missing; }
