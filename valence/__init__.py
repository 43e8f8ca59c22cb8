"""valence-pipe: error model, trim procedure and measurements of the pipelined ADC."""
