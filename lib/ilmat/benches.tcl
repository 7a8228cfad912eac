# Bench writer
namespace eval ilmat::benches {}
