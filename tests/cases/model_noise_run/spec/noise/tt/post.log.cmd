cd /work && bash -e -o pipefail -c 'python3 -m rolvane.measure noise $SIGNOFF_DIR'
