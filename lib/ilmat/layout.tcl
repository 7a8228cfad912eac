# Layout driver
namespace eval ilmat::layout {}
