"""The filter's model: charge equations of the two biquads with parameters from block simulations."""
