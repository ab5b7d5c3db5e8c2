kit: sky130A
grid: 0.005
layers: {nwell: [64, 20]
  rules: [
