cd /work && python3 -m rolvane.measure compliance output_sweep
