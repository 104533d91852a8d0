# Global routing on Metal2 to Metal5 with 30 % of each layer's capacity held
# back, so that the detailed router finds room beside the power stripes.
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
