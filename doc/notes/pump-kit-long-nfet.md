# Pump: a 20 µm nfet that conducted 1 mA

With an early self-biased reference, the pump delivered 466 µA instead of 100 µA at slow and its current mismatch was 20 to 67% across the window, while typical and fast were correct. The reference's kick device, an nfet_01v8 of W 0.42 µm and L 20 µm with 0.76 V on its gate, carried 20 µA in that run.

The kit's nfet_01v8 model gives that geometry about 1 mA at 0.5 V drain and 0.76 V gate at ss and 125 °C (a hand-run `.op`), against 0.1 µA at tt and ff. The same device at L 8 µm gives 0.24 µA at ss. The fault is in the model's longest bin, not in the circuit.

The kick device went to L 8 µm and later left the design with the start-up described in the reference note. Neither the bias nor the pump uses an nfet_01v8 longer than 8 µm.
